import math

import pytest

from ngspice_session import Session
from waveform import MeasurementError, load_wrdata

RC_DECK = """rc step
.param rval=1k
vin in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out {rval}
c1 out 0 1n
.end
"""


def test_rc_step_and_parameter_change(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK)
    session = Session(str(deck), str(tmp_path / "log"))
    try:
        session.command(f"tran 1n 3u\nwrdata {tmp_path / 'a.txt'} v(out)")
        session.command(f"alterparam rval=2k\nreset\ntran 1n 3u\nwrdata {tmp_path / 'b.txt'} v(out)")
    finally:
        session.close()
    first = load_wrdata(tmp_path / "a.txt", ["out"])
    second = load_wrdata(tmp_path / "b.txt", ["out"])
    # one time constant after the step: 1 - 1/e, at 1 us and then at 2 us
    assert first["out"][abs(first["time"] - 1e-6).argmin()] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert second["out"][abs(second["time"] - 2e-6).argmin()] == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_error_in_a_command_fails(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK)
    session = Session(str(deck), str(tmp_path / "log"))
    try:
        with pytest.raises(MeasurementError):
            session.command("tran 1n 3u\nmeas tran x find v(nonexistent) at=1u")
    finally:
        session.close()


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("bad deck\nr1 a 0 {undefined_param}\n.end\n")
    with pytest.raises(MeasurementError):
        session = Session(str(deck), str(tmp_path / "log"))
        try:
            session.command("tran 1n 1u")
        finally:
            session.close()

