import math
import os
import shutil
import subprocess

import pytest

import model_params
import model_run
from model_run import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")

TYPICAL = {
    **model_run.typical_parameters(),
    "vin": 3.6, "vset": 9.0, "vref": 1.2, "ratio": 7.5, "vhyst": 5e-3, "rdiv": 9e6,
    "iload": 100e-6, "iload_step": 0.0, "t_step": 0.0,
    "ron": 1.0, "ipk": 50e-3, "tsense": 35e-9, "tgate": 2e-9, "toff": 2e-6, "tonmax": 6e-6,
    "iq": 12e-6, "qpulse": 2e-9, "p_aux": 2e-6, "clx": 20e-12,
    "d_is": 2.1e-7, "d_n": 1.016, "d_rs": 2.64, "d_ileak": 1e-7, "temp": 27.0,
    "vout_start": 9.02, "t_settle": 0.3e-3, "periods": 5, "t_stop": 3e-3,
}

# lossless board and IP, the diode an exponential with no series resistance
IDEAL = {
    **TYPICAL,
    "rin": 0.0, "dcr": 0.0, "rpar": 1e15, "esr": 0.0, "rdiv": 1e18, "ron": 0.0, "tsense": 0.0, "tgate": 0.0,
    "iq": 0.0, "qpulse": 0.0, "p_aux": 0.0, "clx": 0.0, "d_rs": 0.0, "d_ileak": 0.0,
}

FIGURE_LINES = [f"{name} = 1.5" for name in model_run.FIGURES] + ["- budvib.sv:480: Verilog $finish"]


@pytest.fixture(scope="session")
def binaries():
    return model_run.build()


def fake_model(folder, lines, code=0):
    script = folder / "fake_model"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join(lines) + "\nEND\nexit %d\n" % code)
    script.chmod(0o755)
    return str(script)


# the board diode at 85 C, whose reverse current is twice the light load
HOT = {**TYPICAL, "vin": 4.2, "temp": 85.0, "d_is": 2.1e-5, "d_ileak": 2.13e-5, "vout_start": 9.01}


ZCD = model_params.zcd_parameters()


# TESTBENCH
@pytest.mark.parametrize("parameters", [TYPICAL, HOT], ids=["typical", "hot"])
def test_testbench_passes(binaries, tmp_path, parameters):
    text = model_run.check(parameters, tmp_path, binaries["budvib_tb"])
    assert "FAIL" not in text


@pytest.mark.parametrize("parameters", [TYPICAL, HOT], ids=["typical", "hot"])
def test_testbench_passes_in_zcd_mode(binaries, tmp_path, parameters):
    text = model_run.check({**parameters, **ZCD}, tmp_path, binaries["budvib_tb"])
    assert "FAIL" not in text
    for name in ("zcd off-time demag_to_on_max_s", "zcd blanking off_time_max_s", "zcd monoflop off_time_max_s",
                 "heavy load energy_in_j", "heavy load large clx energy_in_j", "heavy load conducting_starts",
                 "largest load gain"):
        assert f"ok   {name} = " in text


@pytest.mark.parametrize("fault, failing_checks", [
    ("model_peak_doubled", ["FAIL regulation peak_a", "FAIL load step peak_a"]),
    ("model_off_time_swapped", ["FAIL off-time gate_low_min_s", "FAIL on-time limit ton_max_s"]),
    ("model_qpulse_dropped", ["FAIL regulation energy_in_j", "FAIL regulation eff_pct",
                              "FAIL light load energy_in_j", "FAIL light load hot energy_in_j"]),
])
def test_fault_fails_the_testbench(fault, failing_checks, tmp_path):
    patch = os.path.join(FAULTS, f"{fault}.patch")
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    shutil.copytree(os.path.join(ROOT, "model"), tmp_path / "model")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", patch], check=True)
    binary = model_run.build(tmp_path / "model", tmp_path / "build", ("budvib_tb",))["budvib_tb"]

    with pytest.raises(ModelError) as error:
        model_run.check(TYPICAL, tmp_path, binary)
    for failing_check in failing_checks:
        assert failing_check in str(error.value)


def test_testbench_fails_on_a_missing_parameter(binaries, tmp_path):
    parameters = {name: value for name, value in TYPICAL.items() if name != "tonmax"}
    with pytest.raises(ModelError, match="tonmax"):
        model_run.check(parameters, tmp_path, binaries["budvib_tb"])


# MODEL
def test_missing_and_garbled_parameters_stop_the_model(binaries, tmp_path):
    parameters = {name: value for name, value in TYPICAL.items() if name != "d_is"}
    with pytest.raises(ModelError, match="d_is"):
        model_run.run(parameters, tmp_path, binaries["budvib"])
    result = subprocess.run([binaries["budvib"], "+ron=1x"] + model_run.plusargs(
        {name: value for name, value in TYPICAL.items() if name != "ron"}), capture_output=True, text=True)
    assert result.returncode != 0 and "ron" in result.stdout + result.stderr


def test_model_fails_with_no_whole_window(binaries, tmp_path):
    with pytest.raises(ModelError, match="periods in the window"):
        model_run.run({**TYPICAL, "t_stop": 0.5e-3}, tmp_path, binaries["budvib"])


@pytest.mark.parametrize("saturation", [2.1e-7, 2.1e-5])   # the board diode at 27 C and at 85 C
def test_ideal_converter_loses_only_the_diode_drop(binaries, tmp_path, saturation):
    # Charge-weighted junction drop over a linear fall from ipk, n*Vt*(ln(ipk/is) - 1/2), and
    # the saturation current is, which flows back from VOUT to the cell while the switch is off.
    figures = model_run.run({**IDEAL, "d_is": saturation}, tmp_path, binaries["budvib"])
    thermal = 1.380649e-23 * (IDEAL["temp"] + 273.15) / 1.602176634e-19
    drop = IDEAL["d_n"] * thermal * (math.log(IDEAL["ipk"] / saturation) - 0.5)
    vout, vin, leak = figures["vout_mean_v"], IDEAL["vin"], saturation
    energy_in = (IDEAL["iload"] + leak) * (vout + drop) - leak * vin
    assert figures["eff_pct"] == pytest.approx(100 * IDEAL["iload"] * vout / energy_in, abs=0.05)
    assert figures["ipk_mean_a"] == pytest.approx(IDEAL["ipk"], rel=1e-4)


def test_ideal_converter_pulse_rate(binaries, tmp_path):
    # Time-averaged drop n*Vt*(ln(ipk/is) - 1) sets the demagnetising time.
    figures = model_run.run(IDEAL, tmp_path, binaries["budvib"])
    thermal = 1.380649e-23 * (IDEAL["temp"] + 273.15) / 1.602176634e-19
    drop = IDEAL["d_n"] * thermal * (math.log(IDEAL["ipk"] / IDEAL["d_is"]) - 1)
    rate = 2 * IDEAL["iload"] * (figures["vout_mean_v"] + drop - IDEAL["vin"]) / (IDEAL["l"] * IDEAL["ipk"] ** 2)
    assert figures["pulse_hz"] == pytest.approx(rate, rel=0.01)


def test_load_step_figures(binaries, tmp_path):
    parameters = {**TYPICAL, "iload": 10e-6, "iload_step": 100e-6, "t_step": 1e-3, "t_settle": 1.5e-3,
                  "t_stop": 4e-3}
    figures = model_run.run(parameters, tmp_path, binaries["budvib"])
    assert figures["vout_step_min_v"] < figures["vout_step_max_v"]
    assert figures["pulse_hz"] == pytest.approx(9600, rel=0.05)


# ZCD MODE
def test_zcd_off_runs_as_before(binaries, tmp_path):
    # Verilator's own lines carry the wall time, so only the figures are compared.
    def figures(parameters, name):
        text = model_run.execute(binaries["budvib"], parameters, tmp_path, name)
        return [line for line in text.splitlines() if not line.startswith("- ")]

    before = figures(TYPICAL, "fixed")
    assert len(before) == len(model_run.FIGURES) + 6
    assert figures({**TYPICAL, "zcd": 0, "tzcd": 1e-6}, "zcd_off") == before


@pytest.mark.parametrize("change, message", [({"zcd": 2}, "neither 0 nor 1"), ({"tblank": 3e-6}, "tblank"),
                                             ({"tzcd": -1e-9}, "tzcd")])
def test_zcd_parameters_out_of_range_stop_the_model(binaries, tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        model_run.run({**TYPICAL, **ZCD, **change}, tmp_path, binaries["budvib"])


def test_zcd_needs_its_delay_and_blanking(binaries, tmp_path):
    for name in ("tzcd", "tblank"):
        parameters = {key: value for key, value in {**TYPICAL, **ZCD}.items() if key != name}
        with pytest.raises(ModelError, match=name):
            model_run.run(parameters, tmp_path, binaries["budvib"])
    result = subprocess.run([binaries["budvib"], "+zcd=1x"] + model_run.plusargs(TYPICAL), capture_output=True,
                            text=True)
    assert result.returncode != 0 and "zcd" in result.stdout + result.stderr


@pytest.mark.parametrize("zcd", [0, 1])
def test_ideal_converter_shortest_period(binaries, tmp_path, zcd):
    # Past the largest load every pulse is requested, so a period is the rise, ipk*L/VIN, and the
    # off-time, toff or the demagnetising time at the time-averaged drop plus tzcd. The window is
    # taken by time because no burst ends.
    parameters = {**IDEAL, **ZCD, "zcd": zcd, "iload": 11e-3 if zcd else 5e-3, "vout_start": 8.0,
                  "t_settle": 2e-3, "t_window": 0.2e-3, "t_stop": 3e-3}
    figures = model_run.run(parameters, tmp_path, binaries["budvib"])
    thermal = 1.380649e-23 * (IDEAL["temp"] + 273.15) / 1.602176634e-19
    drop = IDEAL["d_n"] * thermal * (math.log(IDEAL["ipk"] / IDEAL["d_is"]) - 1)
    rise = IDEAL["l"] * IDEAL["ipk"] / IDEAL["vin"]
    demag = IDEAL["l"] * IDEAL["ipk"] / (figures["vout_mean_v"] + drop - IDEAL["vin"])
    off_time = demag + ZCD["tzcd"] if zcd else IDEAL["toff"]
    assert 6.0 < figures["vout_mean_v"] < 8.9
    assert figures["pulse_hz"] == pytest.approx(1 / (rise + off_time), rel=0.01)
    if zcd:
        assert figures["demag_mean_s"] == pytest.approx(demag, rel=0.01)


def test_model_fails_when_the_time_window_is_not_over(binaries, tmp_path):
    with pytest.raises(ModelError, match="window of"):
        model_run.run({**TYPICAL, "t_window": 5e-3}, tmp_path, binaries["budvib"])


# RUNNER
def test_runner_reads_figures_and_skips_verilator_lines(tmp_path):
    figures = model_run.run(TYPICAL, tmp_path, fake_model(tmp_path, FIGURE_LINES))
    assert figures["eff_pct"] == 1.5 and len(figures) == len(model_run.FIGURES)


def test_runner_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(ModelError, match="ripple_mv"):
        model_run.run(TYPICAL, tmp_path, fake_model(tmp_path, [line for line in FIGURE_LINES
                                                               if not line.startswith("ripple_mv")]))


def test_runner_fails_on_missing_step_figures(tmp_path):
    with pytest.raises(ModelError, match="vout_step_min_v"):
        model_run.run({**TYPICAL, "t_step": 1e-3}, tmp_path, fake_model(tmp_path, FIGURE_LINES))


def test_runner_fails_on_a_missing_zcd_figure(tmp_path):
    with pytest.raises(ModelError, match="demag_mean_s"):
        model_run.run({**TYPICAL, **ZCD}, tmp_path, fake_model(tmp_path, FIGURE_LINES))
    figures = model_run.run({**TYPICAL, **ZCD}, tmp_path, fake_model(tmp_path, FIGURE_LINES + ["demag_mean_s = 4e-07"]))
    assert figures["demag_mean_s"] == 4e-07


@pytest.mark.parametrize("line", ["eff_pct = 8O.1", "eff_pct = nan", "eff_pct 80.1",
                                  "warning: step too small"])
def test_runner_fails_on_a_garbled_line(tmp_path, line):
    with pytest.raises(ModelError, match="garbled"):
        model_run.run(TYPICAL, tmp_path, fake_model(tmp_path, [line] + FIGURE_LINES))


def test_runner_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(ModelError, match="exited with 1"):
        model_run.run(TYPICAL, tmp_path, fake_model(tmp_path, FIGURE_LINES, code=1))


def test_runner_fails_without_pass(tmp_path):
    with pytest.raises(ModelError, match="no PASS"):
        model_run.check(TYPICAL, tmp_path, fake_model(tmp_path, ["ok   regulation peak_a = 0.05"]))
