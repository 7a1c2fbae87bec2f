#!/usr/bin/env python3
"""VDDD power of the routed dervish_logic in mission and in test mode, from OpenSTA's report_power."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "dervish_logic" / "base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"]

# Input activity in transitions per CLK period, and the fraction of time high. D carries a
# decision every cycle in both modes: a busy signal in mission mode, a slice held at balance
# in test mode. TRIM_FUSE and RST_N are static, and TEST selects the mode.
MODES = {
    "mission": {"TEST": (0.0, 0.0), "RST_N": (0.0, 1.0), "TRIM_FUSE[*]": (0.0, 0.5), "D[*]": (0.5, 0.5)},
    "test": {"TEST": (0.0, 1.0), "RST_N": (0.0, 1.0), "TRIM_FUSE[*]": (0.0, 0.5), "D[*]": (0.5, 0.5)},
}


class PowerError(RuntimeError):
    pass


def script(mode, liberty, results, sdc):
    lines = [
        f"read_liberty {liberty}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {sdc}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
    ]
    for ports, (activity, duty) in MODES[mode].items():
        lines.append(f"set_power_activity -input_ports [get_ports {{{ports}}}] -activity {activity} -duty {duty}")
    lines.append("report_power -digits 6")
    return "\n".join(lines) + "\n"


def parse_power(text):
    """{group: (internal, switching, leakage, total)} in W from the report's group table."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in GROUPS and len(words) >= 5:
            try:
                values = tuple(float(word) for word in words[1:5])
            except ValueError:
                raise PowerError(f"cannot read the power line {line.strip()!r}") from None
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise PowerError(f"power line out of range: {line.strip()!r}")
            if words[0] in groups:
                raise PowerError(f"two lines for {words[0]}")
            groups[words[0]] = values
    missing = [group for group in ("Sequential", "Combinational", "Clock", "Total") if group not in groups]
    if missing:
        raise PowerError(f"report_power has no line for {missing}")
    total = groups["Total"][3]
    parts = sum(values[3] for group, values in groups.items() if group != "Total")
    if not math.isclose(total, parts, rel_tol=0.01, abs_tol=1e-12):
        raise PowerError(f"the groups sum to {parts:.6g} W, not the total {total:.6g} W")
    if total <= 0:
        raise PowerError("total power is zero")
    return groups


def run_mode(mode, folder, liberty, results, sdc):
    tcl = folder / f"power_{mode}.tcl"
    log = folder / f"power_{mode}.log"
    tcl.write_text(script(mode, liberty, results, sdc))
    done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(tcl)], text=True,
                          capture_output=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"OpenSTA failed in {mode} mode, see {log}")
    if re.search(r"^\[ERROR", done.stdout + done.stderr, re.MULTILINE):
        raise PowerError(f"OpenSTA reported an error in {mode} mode, see {log}")
    return parse_power(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=str(RESULTS), help="the flow's results folder")
    parser.add_argument("--out", default=str(ROOT / "build" / "flow" / "power"))
    arguments = parser.parse_args(argv)

    results = Path(arguments.results)
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    folder = Path(arguments.out)
    try:
        for needed in (results / "6_final.odb", results / "6_final.spef", liberty):
            if not needed.is_file():
                raise PowerError(f"{needed}: no such file (run make flow first)")
        folder.mkdir(parents=True, exist_ok=True)
        report = {mode: run_mode(mode, folder, liberty, results, ROOT / "flow" / "dervish_logic.sdc") for mode in MODES}
    except PowerError as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 1

    for mode, groups in report.items():
        clock = groups["Clock"][3]
        print(f"{mode}_power_uw = {groups['Total'][3] * 1e6:.2f}")
        print(f"{mode}_clock_uw = {clock * 1e6:.2f}")
        print(f"{mode}_leakage_uw = {groups['Total'][2] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
