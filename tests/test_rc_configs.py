import pytest

import rc_configs
from rc_configs import ConfigError

SWITCH = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[cell]]
name = "power_switch"
layout = "build/layout/power_switch.gds"

[[spec]]
name = "switch_ron"
figure = "power_switch.ron_ohm"
max = 1.5

# PLANTED LAYOUT FAULT
[[fault]]
patch = "tests/faults/strap.patch"
fails = "lvs"
"""

SENSE = """kind = "analog"

[[bench]]
name = "sense_delay"
deck = "benches/sense_delay.spice"
minutes = 5

[library]
cells = ["sense_amp"]
layout = "build/layout/sense_amp.gds"

[spice]
include = ["blocks/bias.spice", "blocks/power_switch.spice"]

[[spec]]
name = "sense_delay"
max = 40
corners = ["ss_cold"]
"""


def table(text, header, name=None):
    """Lines of the first table under header, or of the one whose name is name."""
    for found, lines in rc_configs.tables(text):
        if found == header and (name is None or f'name = "{name}"' in lines):
            return lines
    raise AssertionError(f"no {header} {name}")


def test_switch_cell_gets_resistance_and_printed_rows_gate_nothing():
    text = rc_configs.rc_config(SWITCH + '\n[[spec]]\nname = "sense_ratio"\nmin = 900\n', "power_switch_rc",
                                printed=("switch_ron",))
    assert text.startswith('name = "power_switch_rc"\n')
    assert 'parasitics = "rc"' in table(text, "cell")
    assert 'parasitics = "rc"' not in table(text, "corner")
    assert "stretch = true" in table(text, "spec", "switch_ron")
    assert "max = 1.5" in table(text, "spec", "switch_ron")
    assert "stretch = true" not in table(text, "spec", "sense_ratio")
    assert "[[fault]]" not in text and "strap.patch" not in text


def test_sense_amp_takes_the_switch_extracted_with_resistance():
    text = rc_configs.sense_amp_config(SENSE)
    assert 'parasitics = "rc"' in table(text, "library")
    spice = "\n".join(table(text, "spice"))
    assert "build/signoff/power_switch_rc/netlists/power_switch.spice" in spice
    assert "blocks/power_switch.spice" not in spice
    assert "blocks/bias.spice" in spice
    for row in ("itrip_code8_rc", "sense_delay_rc"):
        assert "stretch = true" in table(text, "spec", row)
    assert "stretch = true" not in table(text, "spec", "sense_delay")
    bench = table(text, "bench")
    assert f"minutes = {rc_configs.RC_BENCH_MINUTES}" in bench and "minutes = 5" not in bench


def test_a_configuration_without_cells_fails():
    with pytest.raises(ConfigError):
        rc_configs.rc_config('kind = "analog"\n[[spec]]\nname = "x"\n', "x_rc")


def test_a_named_configuration_fails():
    with pytest.raises(ConfigError):
        rc_configs.rc_config('name = "other"\n' + SWITCH, "power_switch_rc")


def test_sense_amp_without_the_switch_schematic_fails():
    with pytest.raises(ConfigError):
        rc_configs.sense_amp_config(SENSE.replace("blocks/power_switch.spice", "blocks/other.spice"))


def test_missing_configuration_fails(tmp_path):
    assert rc_configs.main(["--signoff", str(tmp_path), "--out", str(tmp_path / "rc")]) == 1


def test_writes_both_configurations(tmp_path):
    (tmp_path / "power_switch.toml").write_text(SWITCH)
    (tmp_path / "sense_amp.toml").write_text(SENSE)
    assert rc_configs.main(["--signoff", str(tmp_path), "--out", str(tmp_path / "rc")]) == 0
    assert (tmp_path / "rc" / "power_switch_rc.toml").read_text().startswith('name = "power_switch_rc"')
    assert "itrip_code8_rc" in (tmp_path / "rc" / "sense_amp_rc.toml").read_text()
