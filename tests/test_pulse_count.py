import pytest

import pulse_count
from pulse_count import CountError

WHOLE_IP_DECK = "BUDVIB bench\nxdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 budvib\n.end\n"
BLOCK_DECK = "BUDVIB divider\nxdut vout vin vss range t3 t2 t1 t0 vfb divider\n.end\n"


def run_folder(root, bench, run, deck, log=None, deck_name="run.sp", log_name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / deck_name).write_text(deck)
    if log is not None:
        (folder / log_name).write_text(log)
    return folder


def test_counts_by_bench(tmp_path):
    run_folder(tmp_path, "converter", "tt", WHOLE_IP_DECK, "eff_pct = 87\ngate_falls = 153\n", log_name="post.log")
    run_folder(tmp_path, "converter", "ss_cold", WHOLE_IP_DECK, "gate_falls = 213\n", log_name="post.log")
    run_folder(tmp_path, "trim", "tt_0", WHOLE_IP_DECK, "pulse_count = 7\ntransient_count = 1\n", deck_name="trim.cir")
    run_folder(tmp_path, "off_time", "tt", WHOLE_IP_DECK, "gate_pulses = 4\ntoff_us = 2.2\n")
    run_folder(tmp_path, "divider", "tt", BLOCK_DECK, "step_ratio = 1.0\n")
    assert pulse_count.count(str(tmp_path)) == {"converter": (2, 366), "trim": (1, 7), "off_time": (1, 4)}


def test_search_count_wins_over_gate_falls(tmp_path):
    run_folder(tmp_path, "model", "tt", WHOLE_IP_DECK, "gate_falls = 3\ntransistor_pulses = 9\n")
    run_folder(tmp_path, "peak", "tt", WHOLE_IP_DECK, "pulse_count = 12\ngate_falls = 3\n")
    assert pulse_count.count(str(tmp_path)) == {"model": (1, 9), "peak": (1, 12)}


def test_whole_ip_run_without_a_count_fails(tmp_path):
    run_folder(tmp_path, "start", "tt", WHOLE_IP_DECK, "first_pulse_us = 5.2\n")
    with pytest.raises(CountError, match="prints none"):
        pulse_count.count(str(tmp_path))


@pytest.mark.parametrize("value", ["12.5", "-3", "many"])
def test_garbled_count_fails(tmp_path, value):
    run_folder(tmp_path, "start", "tt", WHOLE_IP_DECK, f"gate_pulses = {value}\n")
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path))


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path / "none"))
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path))
    run_folder(tmp_path, "divider", "tt", BLOCK_DECK, "step_ratio = 1.0\n")
    with pytest.raises(CountError, match="no whole-IP run"):
        pulse_count.count(str(tmp_path))
    assert pulse_count.main([str(tmp_path / "none")]) == 1
