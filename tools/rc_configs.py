#!/usr/bin/env python3
"""Scratch configurations that extract the drawn cells with resistance, outside the sign-off."""

import argparse
import os
import re
import sys

SWITCH_SCHEMATIC = '"blocks/power_switch.spice"'
SWITCH_RC_NETLIST = '"build/signoff/power_switch_rc/netlists/power_switch.spice"'
HEADER = re.compile(r"^\[\[?([A-Za-z_.]+)\]\]?\s*$")

# The sense delay bench on a netlist of some 40,000 resistors took over an hour a corner.
RC_BENCH_MINUTES = 240

# The trip current and the sense delay at every corner, printed beside the sense amplifier's own
# row, which still gates. The switch's Ron is printed too: its row gates the capacitance-only
# sign-off, while the sense ratio must hold in both extractions.
SENSE_ROWS = """
[[spec]]
name = "itrip_code8_rc"
about = "Static trip current at code 8, both cells extracted with resistance"
figure = "sense_delay.itrip_static_ma"
cell = "sense_amp"
unit = "mA"
min = 40
max = 60
stretch = true

[[spec]]
name = "sense_delay_rc"
about = "Current-sense delay at every corner, both cells extracted with resistance"
figure = "sense_delay.delay_ns"
cell = "sense_amp"
unit = "ns"
max = 40
stretch = true
"""


class ConfigError(Exception):
    pass


def tables(text):
    """The configuration split at its table headers: (header name or None, lines)."""
    parts = [(None, [])]
    for line in text.splitlines():
        match = HEADER.match(line)
        if match:
            parts.append((match.group(1), [line]))
        else:
            parts[-1][1].append(line)
    return parts


def rc_config(text, name, printed=(), extra="", bench_minutes=None):
    """A copy of an analog configuration under a new name, whose cells are extracted with
    resistance. Planted faults are left out, the rows named in printed gate nothing, and each
    bench may get a longer time-out."""
    out = [f'name = "{name}"']
    cells = 0
    for header, lines in tables(text):
        if header == "fault":
            continue
        if header is None and any(line.startswith("name =") for line in lines):
            raise ConfigError("the configuration already has a name")
        lines = list(lines)
        if header in ("cell", "library"):
            lines.insert(1, 'parasitics = "rc"')
            cells += 1
        if header == "spec" and any(f'name = "{row}"' in lines for row in printed):
            while lines and not lines[-1].strip():
                lines.pop()
            lines = [line for line in lines if not line.startswith("stretch")]
            lines += ["stretch = true", ""]
        if header == "bench" and bench_minutes is not None:
            lines = [line for line in lines if not line.startswith("minutes")]
            lines.insert(1, f"minutes = {bench_minutes}")
        out += lines
    if cells == 0:
        raise ConfigError("no [library] or [[cell]] table to extract")
    return "\n".join(out).rstrip("\n") + "\n" + extra


def sense_amp_config(text):
    if SWITCH_SCHEMATIC not in text:
        raise ConfigError("the sense amplifier's configuration does not include the switch's schematic")
    return rc_config(text.replace(SWITCH_SCHEMATIC, SWITCH_RC_NETLIST), "sense_amp_rc", extra=SENSE_ROWS,
                     bench_minutes=RC_BENCH_MINUTES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff", help="folder of the sign-off configurations")
    parser.add_argument("--out", default="build/rc")
    args = parser.parse_args(argv)

    try:
        with open(os.path.join(args.signoff, "power_switch.toml")) as handle:
            switch = rc_config(handle.read(), "power_switch_rc", printed=("switch_ron",))
        with open(os.path.join(args.signoff, "sense_amp.toml")) as handle:
            sense = sense_amp_config(handle.read())
    except (OSError, ConfigError) as error:
        print(f"rc_configs: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name, text in (("power_switch_rc", switch), ("sense_amp_rc", sense)):
        with open(os.path.join(args.out, f"{name}.toml"), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
