#!/usr/bin/env python3
"""Mismatch bench of slice 1: offset at mid-code, the searched code, and thresholds after trim.

It runs the trim bench's machinery on a converter that holds slice 1 alone (benches/mc_adc.sp).
"""
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import codes  # noqa: E402
import measure  # noqa: E402
import trim_bench as trim  # noqa: E402
from ngsession import NgSpice, NgSpiceError  # noqa: E402

ADC = ROOT / "benches" / "mc_adc.sp"
SLICE = 1
IDEAL = trim.ideal(SLICE)

# bisection windows (mV about the ideal threshold) and steps: 0.625 mV bins either way
BEFORE = (-80.0, 80.0, 8)
AFTER = (-20.0, 20.0, 6)

SEARCH_POINT = (1.2, 27.0)
POINTS = [SEARCH_POINT] + list(trim.TRIMMED_POINTS)



def far_edge_mv(centre, window):
    """A signed error (V, a bin centre) at the edge of its bin farther from zero, in mV."""
    return math.copysign(abs(centre) * 1e3 + trim.bin_mv(window) / 2, centre)


def sample_figures(before, errors):
    """Offset at mid-code, the signed error at each point and the worst magnitude, in mV at their far edges."""
    offset = far_edge_mv(before - IDEAL, BEFORE)
    errors_mv = {name: far_edge_mv(value, AFTER) for name, value in errors.items()}
    return offset, errors_mv, max(abs(value) for value in errors_mv.values())


def point_name(supply, temp):
    """1.08 V at -40 C reads as 1v08_m40."""
    sign = "m" if temp < 0 else ""
    return f"{supply:.2f}".replace(".", "v") + f"_{sign}{abs(temp):.0f}"


def deck_lines(header, netlist, adc=ADC):
    """The trim bench's circuit with the one-slice converter in place of spice/adc.sp."""
    lines = trim.deck_lines(header, netlist, slices=[SLICE])
    target = f".include {ROOT / 'spice' / 'adc.sp'}"
    if lines.count(target) != 1:
        raise trim.BenchError("the trim bench deck does not include spice/adc.sp exactly once")
    return [f".include {adc}" if line == target else line for line in lines]


def threshold(session, window, expected_code, what):
    """Bisect the threshold of the slice, one clock cycle for each decision."""
    low, high, steps = window
    lo, hi = IDEAL + low * 1e-3, IDEAL + high * 1e-3
    output = f"d{SLICE - 1}"

    def decide(level):
        first = session.next_edge()
        # the input moves during track, 1.2 ns before its sampling edge
        session.set_input(level)
        session.run_to(session.edge(first + 1) - 1.2e-9)
        instant = session.edge(first) + 2.7e-9
        session.check_code([instant], expected_code, what)
        return bool(session.bits([output], [instant])[0][0])

    # a result in the outermost bin of the window cannot be told from one beyond it, so both fail
    found = measure.bisect(decide, lo, hi, steps)
    if min(found - lo, hi - found) < (hi - lo) / 2 ** steps:
        raise trim.BenchError(f"{what}: threshold lies outside its window ({(found - IDEAL) * 1e3:+.1f} mV)")
    return found


def search_stage(spice):
    """Test mode from reset, the word from SDO, then the threshold at mid-code and after trim."""
    session = trim.start(spice, *SEARCH_POINT)
    middle = trim.code_bits([trim.MID_CODE] * trim.SLICES)
    session.set_fuses(middle)
    session.set_test(True)
    session.run_to(session.edge(trim.SEARCH_EDGES))
    t = spice.vector("time")
    word = codes.serial_word(t, spice.vector("clk"), spice.vector("done"), spice.vector("sdo"))
    session.check_code([session.now], word, "end of search")
    session.set_test(False)
    session.set_input(IDEAL)

    session.set_fuses(middle)
    trim.settle(session)
    before = threshold(session, BEFORE, middle, "mid-code")

    session.set_fuses(word)
    trim.settle(session)
    after = threshold(session, AFTER, word, "trimmed at 1.2 V +27 C")
    return {"word": word, "before": before, "after": after}


def trimmed_stage(spice, supply, temp, word):
    session = trim.start(spice, supply, temp)
    session.set_fuses(word)
    trim.settle(session)
    return {"after": threshold(session, AFTER, word, f"trimmed at {supply} V {temp:+.0f} C")}


def stage(arguments):
    """One ngspice process: load the bench, run one stage, write its result as JSON."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spice = NgSpice()
    spice.load_kit_models()
    spice.cmd("set ng_nomodcheck")
    spice.source(str(folder / "mc_bench.sp"))
    try:
        if arguments.stage == "search":
            result = search_stage(spice)
        else:
            word = [int(bit) for bit in arguments.word]
            result = trimmed_stage(spice, arguments.supply, arguments.temp, word)
        devices = trim.matched_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), slices=[SLICE])
        result["fingerprint"] = trim.fingerprint(spice, devices)
    except (NgSpiceError, trim.BenchError, ValueError) as error:
        print(f"{arguments.stage}: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / f"mc_{arguments.stage}_{arguments.supply}_{arguments.temp}.log").write_text(spice.log())
    Path(arguments.out).write_text(json.dumps(result))
    return 0


def run_stage(folder, name, extra):
    out = folder / f"mc_{name}.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--stage", extra[0], "--out", str(out), *extra[1:]]
    done = subprocess.run(command, text=True, capture_output=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise trim.BenchError(f"stage {name} failed (exit {done.returncode})")
    return json.loads(out.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["search", "trimmed"])
    parser.add_argument("--out")
    parser.add_argument("--supply", type=float, default=SEARCH_POINT[0])
    parser.add_argument("--temp", type=float, default=SEARCH_POINT[1])
    parser.add_argument("--word", default="")
    arguments = parser.parse_args(argv)
    if arguments.stage:
        return stage(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "mc_bench.sp").write_text("\n".join(deck_lines(header, netlist)) + "\n")

    try:
        searched = run_stage(folder, "search", ["search"])
        word = searched["word"]
        code = codes.slice_codes(word)[SLICE - 1]
        errors = {point_name(*SEARCH_POINT): searched["after"] - IDEAL}
        for supply, temp in trim.TRIMMED_POINTS:
            result = run_stage(folder, f"trimmed_{supply}_{temp}",
                               ["trimmed", "--supply", str(supply), "--temp", str(temp), "--word", "".join(map(str, word))])
            if result["fingerprint"] != searched["fingerprint"]:
                raise trim.BenchError(f"the mismatch sample at {supply} V {temp:+.0f} C differs from the search's")
            errors[point_name(supply, temp)] = result["after"] - IDEAL
    except trim.BenchError as error:
        print(f"mc bench failed: {error}", file=sys.stderr)
        return 1

    offset, errors_mv, worst = sample_figures(searched["before"], errors)
    record = {"seed": os.environ.get("SIGNOFF_SEED"), "slice": SLICE, "code": code, "offset_before_mv": offset,
              "error_mv": errors_mv, "threshold_error_mv": worst,
              "resolution_mv": {"offset_before_mv": trim.bin_mv(BEFORE), "error_mv": trim.bin_mv(AFTER)}}
    (folder / "mc_result.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"code = {code}")
    print(f"offset_before_mv = {offset:.3f}")
    print(f"offset_before_resolution_mv = {trim.bin_mv(BEFORE):.3f}")
    for name, value in errors_mv.items():
        print(f"error_{name}_mv = {value:.3f}")
    print(f"threshold_error_mv = {worst:.3f}")
    print(f"threshold_error_resolution_mv = {trim.bin_mv(AFTER):.3f}")
    print(f"# offset and errors are the edge of their {trim.bin_mv(AFTER):.3f} mV bins farther from zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
