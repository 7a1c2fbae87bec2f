#!/usr/bin/env python3
"""Trim bench: the test-mode search at 1.2 V and 27 C, then thresholds in mission mode.

The search result is taken from SDO and driven back on TRIM_FUSE, as the tester does with the fuses.
Thresholds are bisected through the track-and-hold, one slice per clock cycle, while the transient runs
on between cycles (stop, alter, resume).

The compiled logic in d_cosim runs only once in a process, so every supply and temperature point after
the search is a transient of its own in a fresh ngspice process. The seed keeps the mismatch sample, and
each process reads back the drawn threshold shifts of the matched devices, which must agree exactly.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import codes  # noqa: E402
import measure  # noqa: E402
from ngsession import NgSpice, NgSpiceError  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 2e-9
SLICES = 7
MID_CODE = 16
COMMON_MODE = 0.7

# edges of the search: TEST is high from the start, SDO is done by edge 91
SEARCH_EDGES = 93
SETTLE_EDGES = 3

# a stop lands on the first time point past its time, at most one maximum step later plus margin
STOP_SLACK = 0.1e-9

# Without a maximum the print step bounds every step, and the bridges cut trtol to 1 for the whole
# circuit; a 40 ps bound with xtrtol 7 keeps every threshold in its bin (doc/step_control.md).
PRINT_STEP = 20e-12
MAX_STEP = 40e-12

# bisection windows (mV about the ideal threshold) and steps
BEFORE = (-40.0, 40.0, 7)
LOWEST = (-125.0, -15.0, 6)
HIGHEST = (15.0, 125.0, 6)
AFTER = (-16.0, 16.0, 5)

# supply and temperature points measured after the trim
TRIMMED_POINTS = [(1.08, -40.0), (1.32, -40.0), (1.08, 85.0), (1.32, 85.0)]

# the preamp's input pairs in the schematic, and the replica pair of trimref
PAIR_NAMES = ("xma1", "xma2", "xmb1", "xmb2")
REPLICA = ["xmacro.xadc.xtref.xmra", "xmacro.xadc.xtref.xmrb"]
PAIR_GATES = {"gp", "gn", "refp", "refn"}


def matched_devices(netlist_text, slices=range(1, SLICES + 1)):
    """Devices whose drawn threshold shift identifies the mismatch sample.

    In the schematic the slice holds the preamp instance xpre with its pairs xma1 to xmb2. The extracted
    slice is flat and its devices are numbered, so there the pairs are the NMOS whose gate is GP, GN,
    REFP or REFN, and they must be four.
    """
    body = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "slice":
            body = []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise BenchError("the netlist has no subcircuit slice")
    instances = {words[-1].lower(): words[0].lower() for words in body if words[0][:1].lower() == "x"}
    if "preamp" in instances:
        names = [f"{instances['preamp']}.{name}" for name in PAIR_NAMES]
    else:
        names = [words[0].lower() for words in body
                 if words[0][:1].lower() == "x" and len(words) > 5 and words[5].lower() == "sg13_lv_nmos"
                 and words[2].lower() in PAIR_GATES]
        if len(names) != len(PAIR_NAMES):
            raise BenchError(f"the slice has {len(names)} NMOS on its input gates, not {len(PAIR_NAMES)}")
    return [f"xmacro.xadc.xs{k}.{name}" for k in slices for name in names] + REPLICA


def ideal(slice_number):
    return (slice_number - 4) * measure.LSB


class BenchError(RuntimeError):
    pass


def deck_lines(header, netlist, slices=range(1, SLICES + 1)):
    """The bench circuit: the macro with DC sources that the session alters between cycles."""
    macro = (ROOT / "spice" / "dervish.sp").read_text().replace("$ROOT", str(ROOT))
    fuses = " ".join(f"f{bit}" for bit in range(35))
    lines = [
        "* trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'adc.sp'}",
        *macro.splitlines(),
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vrefp vrefp 0 0.8",
        "vrefn vrefn 0 0.6",
        # the clock starts in hold for a defined operating point, so the first rising edge is edge 1
        f"vclk clks 0 pulse({{vdd}} 0 {FIRST_EDGE + PERIOD / 2 - 25e-12} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "rclk clks clk 50",
        "vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vddd})",
        "vtest test 0 0",
        f"vinps vinps 0 {COMMON_MODE}",
        f"vinns vinns 0 {COMMON_MODE}",
        "rinp vinps vinp 50",
        "rinn vinns vinn 50",
    ]
    lines += [f"vf{bit} f{bit} 0 0" for bit in range(35)]
    lines += [
        f"xmacro vdda 0 vddd 0 vinp vinn vrefp vrefn clk rst_n test {fuses}",
        "+ d0 d1 d2 d3 d4 d5 d6 done sdo dervish",
    ]
    # The operating point is taken in hold with LCK high, where the StrongARM can settle at its
    # balanced point; one mismatch sample then stopped on its first time step. Any decided state
    # will do, because the first sampling edge overwrites it.
    lines += [f".nodeset v(xmacro.xadc.xs{k}.qp)=0 v(xmacro.xadc.xs{k}.qn)=1.2" for k in slices]
    lines.append(".end")
    return lines


class Session:
    """One transient that runs from stop to stop, with the sources altered in between."""

    SAVED = ["clk", "done", "sdo"] + [f"d{k}" for k in range(SLICES)] + [f"xmacro.t{bit}" for bit in range(35)]

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.now = 0.0
        self.started = False

    def edge(self, number):
        return FIRST_EDGE + number * PERIOD

    def next_edge(self):
        """Number of the sampling edge that follows the present stop."""
        return round((self.now - FIRST_EDGE) / PERIOD)

    def run_to(self, time):
        """Run on to the first time point past the given time, which lies inside a track phase."""
        if time <= self.now:
            raise BenchError(f"cannot run back from {self.now} to {time}")
        # 'stop when time = t' was seen to pass its time point unnoticed, so the stop is a threshold
        self.spice.cmd("delete all")
        self.spice.cmd(f"stop when time > {time:.6e}")
        if self.started:
            self.spice.cmd("resume")
        else:
            # ngspice cuts a long command line short, so the names go in a few at a time
            for first in range(0, len(self.SAVED), 16):
                self.spice.cmd("save " + " ".join(self.SAVED[first:first + 16]))
            self.spice.cmd("set xtrtol=7")
            self.spice.cmd(f"tran {PRINT_STEP:.6e} {FIRST_EDGE + 400 * PERIOD:.6e} 0 {MAX_STEP:.6e}")
            self.started = True
        reached = float(self.spice.vector("time")[-1])
        if not time <= reached <= time + STOP_SLACK:
            raise BenchError(f"transient stopped at {reached:.6e} instead of {time:.6e}")
        self.now = time

    def set_input(self, difference):
        self.spice.alter("vinps", "dc", COMMON_MODE + difference / 2)
        self.spice.alter("vinns", "dc", COMMON_MODE - difference / 2)

    def set_fuses(self, bits):
        for bit, value in enumerate(bits):
            self.spice.alter(f"vf{bit}", "dc", value * self.vdd)

    def set_test(self, high):
        self.spice.alter("vtest", "dc", self.vdd if high else 0.0)

    def bits(self, names, instants):
        """Logic levels of the named nets at each instant, one row per instant."""
        t = self.spice.vector("time")
        half = self.vdd / 2
        rows = []
        waves = {name: self.spice.vector(name) for name in names}
        for instant in np.atleast_1d(instants):
            levels = np.array([measure.sample(t, waves[name], instant) for name in names])
            undecided = np.flatnonzero(np.abs(levels - half) < 0.2 * self.vdd)
            if undecided.size:
                index = undecided[0]
                raise BenchError(f"{names[index]} is undecided ({levels[index]:.3f} V) at {instant:.4e} s")
            rows.append([int(level > half) for level in levels])
        return rows

    def check_code(self, instants, expected, what):
        """The code in force must be the one meant: the fuses in mission mode, SDO after trim."""
        for trim in self.bits([f"xmacro.t{bit}" for bit in range(35)], instants):
            if trim != list(expected):
                raise BenchError(f"{what}: TRIM is {codes.slice_codes(trim)}, expected {codes.slice_codes(expected)}")


def slice_order(round_number):
    """Slices 1 to 7 on even rounds and 7 to 1 on odd ones, so no sample follows one 300 mV away."""
    order = list(range(SLICES))
    return order if round_number % 2 == 0 else order[::-1]


def thresholds(session, window, expected_code, what, trials=None, centers=None):
    """Bisect all seven thresholds at once, one slice per clock cycle.

    The window lies about each ideal threshold, or about the given centers. Each trial can be recorded
    as (slice index, input difference, time of its sampling edge).
    """
    low, high, steps = window
    centers = [ideal(k) for k in range(1, SLICES + 1)] if centers is None else list(centers)
    lows = [center + low * 1e-3 for center in centers]
    highs = [center + high * 1e-3 for center in centers]

    calls = []

    def decide(levels):
        first = session.next_edge()
        order = slice_order(len(calls))
        calls.append(order)
        for position, index in enumerate(order):
            # the input moves during track, 1.2 ns before its sampling edge
            session.set_input(levels[index])
            session.run_to(session.edge(first + position + 1) - 1.2e-9)
        instants = [session.edge(first + position) + 2.7e-9 for position in range(SLICES)]
        session.check_code(instants, expected_code, what)
        words = session.bits([f"d{index}" for index in range(SLICES)], instants)
        answers = [False] * SLICES
        for position, index in enumerate(order):
            answers[index] = bool(words[position][index])
            if trials is not None:
                trials.append((index, levels[index], session.edge(first + position)))
        return answers

    # a result in the outermost bin of the window cannot be told from one beyond it, so both fail
    found = measure.bisect_many(decide, lows, highs, steps)
    for index, value in enumerate(found):
        edge_distance = min(value - lows[index], highs[index] - value)
        if edge_distance < (high - low) * 1e-3 / 2 ** steps:
            raise BenchError(f"{what}: slice {index + 1} threshold lies outside its window ({value * 1e3:.1f} mV)")
    return np.array(found)


def bin_mv(window):
    """Width of the bins that a window's bisection leaves, in mV."""
    low, high, steps = window
    return (high - low) / 2 ** steps


def pessimistic_figures(before, lowest, highest, trimmed):
    """Offset, reach and threshold error (mV) at the pessimistic edge of their bins.

    Bisection returns bin centres, and the true threshold lies anywhere within half a bin of one. An error
    judged by its magnitude takes the edge farther from zero, and the reach, a difference of two bisected
    thresholds judged by a minimum, takes the lower edge of both bins together.
    """
    ideals = np.array([ideal(k) for k in range(1, SLICES + 1)]) * 1e3
    before = np.asarray(before, dtype=float) * 1e3
    offset = np.max(np.abs(before - ideals)) + bin_mv(BEFORE) / 2
    up = np.asarray(highest, dtype=float) * 1e3 - before - (bin_mv(HIGHEST) + bin_mv(BEFORE)) / 2
    down = before - np.asarray(lowest, dtype=float) * 1e3 - (bin_mv(LOWEST) + bin_mv(BEFORE)) / 2
    reach = min(np.min(up), np.min(down))
    error = max(np.max(np.abs(np.asarray(found, dtype=float) * 1e3 - ideals)) for found in trimmed) + bin_mv(AFTER) / 2
    return {"offset_before_mv": offset, "reach_mv": reach, "threshold_error_mv": error}


def resolutions():
    """Width of the interval that each reported figure stands for, in mV."""
    return {"offset_before_mv": bin_mv(BEFORE),
            "reach_mv": max(bin_mv(HIGHEST), bin_mv(LOWEST)) + bin_mv(BEFORE),
            "threshold_error_mv": bin_mv(AFTER)}


def code_bits(code_list):
    return [(code_list[index] >> bit) & 1 for index in range(SLICES) for bit in range(5)]


def start(spice, vdd, temp):
    """Set supply and temperature before the one transient of this process."""
    spice.cmd(f"alterparam vdd={vdd}")
    spice.cmd(f"alterparam vddd={vdd}")
    spice.cmd("reset")
    spice.cmd(f"option temp={temp}")
    return Session(spice, vdd)


def fingerprint(spice, devices):
    values = []
    for device in devices:
        printed = spice.cmd(f"print @n.{device}.nsg13_lv_nmos[delvto]")
        values.append(float(printed[-1].split("=")[-1]))
    return values


def settle(session):
    session.run_to(session.edge(session.next_edge() + SETTLE_EDGES) - 1.2e-9)


def search_stage(spice):
    """Test mode from reset, the word from SDO, then untrimmed thresholds and reach at 1.2 V and 27 C."""
    session = start(spice, 1.2, 27.0)
    session.set_fuses(code_bits([MID_CODE] * SLICES))
    session.set_test(True)
    session.run_to(session.edge(SEARCH_EDGES))
    t = spice.vector("time")
    word = codes.serial_word(t, spice.vector("clk"), spice.vector("done"), spice.vector("sdo"))
    session.check_code([session.now], word, "end of search")
    session.set_test(False)
    session.set_input(0.0)

    result = {"word": word}
    for name, code, window in (("before", MID_CODE, BEFORE), ("lowest", 0, LOWEST), ("highest", 31, HIGHEST)):
        bits = code_bits([code] * SLICES)
        session.set_fuses(bits)
        settle(session)
        result[name] = list(thresholds(session, window, bits, f"code {code}"))
    return result


def trimmed_stage(spice, supply, temp, word):
    session = start(spice, supply, temp)
    session.set_fuses(word)
    settle(session)
    return {"thresholds": list(thresholds(session, AFTER, word, f"trimmed at {supply} V {temp:+.0f} C"))}


def stage(arguments):
    """One ngspice process: load the bench, run one stage, write its result as JSON."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "trim_bench.sp"
    spice = NgSpice()
    spice.load_kit_models()
    spice.cmd("set ng_nomodcheck")
    spice.source(str(deck))
    try:
        if arguments.stage == "search":
            result = search_stage(spice)
        else:
            word = [int(bit) for bit in arguments.word]
            result = trimmed_stage(spice, arguments.supply, arguments.temp, word)
        devices = matched_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        result["fingerprint"] = fingerprint(spice, devices)
    except (NgSpiceError, BenchError, ValueError) as error:
        print(f"{arguments.stage}: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / f"trim_{arguments.stage}_{arguments.supply}_{arguments.temp}.log").write_text(spice.log())
    Path(arguments.out).write_text(json.dumps(result))
    return 0


def run_stage(folder, name, extra):
    out = folder / f"trim_{name}.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--stage", extra[0], "--out", str(out), *extra[1:]]
    done = subprocess.run(command, text=True, capture_output=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"stage {name} failed (exit {done.returncode})")
    return json.loads(out.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["search", "trimmed"])
    parser.add_argument("--out")
    parser.add_argument("--supply", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--word", default="")
    arguments = parser.parse_args(argv)
    if arguments.stage:
        return stage(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "trim_bench.sp").write_text("\n".join(deck_lines(header, netlist)) + "\n")

    try:
        searched = run_stage(folder, "search", ["search"])
        word = searched["word"]
        print("searched codes " + " ".join(str(code) for code in codes.slice_codes(word)), flush=True)
        windows = {"before": BEFORE, "lowest": LOWEST, "highest": HIGHEST}
        for name in ("before", "lowest", "highest"):
            print(f"{name}: " + " ".join(f"{value * 1e3:.2f}" for value in searched[name])
                  + f" mV, bin centres, {bin_mv(windows[name]):.3f} mV bins", flush=True)
        trimmed = []
        for supply, temp in TRIMMED_POINTS:
            result = run_stage(folder, f"trimmed_{supply}_{temp}",
                               ["trimmed", "--supply", str(supply), "--temp", str(temp), "--word", "".join(map(str, word))])
            if result["fingerprint"] != searched["fingerprint"]:
                raise BenchError(f"the mismatch sample at {supply} V {temp:+.0f} C differs from the search's")
            trimmed.append(np.array(result["thresholds"]))
            print(f"trimmed at {supply} V {temp:+.0f} C: "
                  + " ".join(f"{value * 1e3:.2f}" for value in result["thresholds"])
                  + f" mV, bin centres, {bin_mv(AFTER):.3f} mV bins", flush=True)
    except BenchError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    figures = pessimistic_figures(searched["before"], searched["lowest"], searched["highest"], trimmed)
    edges = {"offset_before_mv": "upper", "reach_mv": "lower", "threshold_error_mv": "upper"}
    for name, width in resolutions().items():
        print(f"{name} = {figures[name]:.3f}")
        print(f"{name[:-3]}_resolution_mv = {width:.3f}")
        print(f"# {name} is the {edges[name]} edge of a {width:.3f} mV interval", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
