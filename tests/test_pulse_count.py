import pytest

import pulse_count
from pulse_count import CountError

WHOLE_IP_DECK = "BUDVIB bench\nxdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib\n.end\n"
BLOCK_DECK = "BUDVIB divider\nxdut vout vin vccd vss en range t3 t2 t1 t0 vfb divider\n.end\n"


def run_folder(root, path, deck, log=None, deck_name="run.sp", log_name="run.log", marker="run.log.cmd"):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    (folder / marker).write_text("signoff command line\n")
    (folder / deck_name).write_text(deck)
    if log is not None:
        (folder / log_name).write_text(log)
    return folder


def test_counts_by_bench(tmp_path):
    run_folder(tmp_path, "spec/converter/tt", WHOLE_IP_DECK, "eff_pct = 87\ngate_falls = 153\n", log_name="post.log")
    run_folder(tmp_path, "spec/converter/ss_cold", WHOLE_IP_DECK, "gate_falls = 213\n", log_name="post.log")
    run_folder(tmp_path, "spec/trim/tt_0", WHOLE_IP_DECK, "pulse_count = 7\ntransient_count = 1\n",
               deck_name="trim.cir", log_name="command.log", marker="command.log.cmd")
    run_folder(tmp_path, "spec/off_time/tt", WHOLE_IP_DECK, "gate_pulses = 4\ntoff_us = 2.2\n")
    run_folder(tmp_path, "spec/divider/tt", BLOCK_DECK, "step_ratio = 1.0\n")
    assert pulse_count.count(str(tmp_path)) == {"converter": (2, 366), "trim": (1, 7), "off_time": (1, 4)}


def test_a_run_adds_the_logs_of_its_subfolders(tmp_path):
    # a model bench: its transient in one subfolder, whole-IP block runs in another
    folder = run_folder(tmp_path, "spec/model/tt", "* no deck here\n", "transistor_pulses = 5\ngate_falls = 2\n",
                        deck_name="header.spice", log_name="command.log", marker="command.log.cmd")
    (folder / "transistor").mkdir()
    (folder / "transistor" / "trim.cir").write_text(WHOLE_IP_DECK)
    (folder / "blocks").mkdir()
    (folder / "blocks" / "off_time.cir").write_text(WHOLE_IP_DECK)
    (folder / "blocks" / "off_time.log").write_text("gate_pulses = 9\n")
    (folder / "blocks" / "divider.log").write_text("step_ratio = 1.0\n")
    assert pulse_count.count(str(tmp_path)) == {"model": (1, 14)}


def test_a_planted_fault_counts_apart_from_its_bench(tmp_path):
    run_folder(tmp_path, "spec/off_time/tt", WHOLE_IP_DECK, "gate_pulses = 9\n")
    outer = run_folder(tmp_path, "faults/ramp_quarter", "* patch only\n", "patched\n", deck_name="patch.txt")
    run_folder(outer, "run/spec/off_time/tt", WHOLE_IP_DECK, "gate_pulses = 25\n")
    run_folder(outer, "run/spec/off_time/ff_hot", WHOLE_IP_DECK, "gate_pulses = 20\n")
    assert pulse_count.count(str(tmp_path)) == {"off_time": (1, 9), "fault ramp_quarter": (2, 45)}


def test_whole_ip_run_without_a_count_fails(tmp_path):
    run_folder(tmp_path, "spec/start/tt", WHOLE_IP_DECK, "first_pulse_us = 5.2\n")
    with pytest.raises(CountError, match="prints none"):
        pulse_count.count(str(tmp_path))


@pytest.mark.parametrize("value", ["12.5", "-3", "many"])
def test_garbled_count_fails(tmp_path, value):
    run_folder(tmp_path, "spec/start/tt", WHOLE_IP_DECK, f"gate_pulses = {value}\n")
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path))


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path / "none"))
    with pytest.raises(CountError):
        pulse_count.count(str(tmp_path))
    run_folder(tmp_path, "spec/divider/tt", BLOCK_DECK, "step_ratio = 1.0\n")
    with pytest.raises(CountError, match="no whole-IP run"):
        pulse_count.count(str(tmp_path))
    assert pulse_count.main([str(tmp_path / "none")]) == 1
