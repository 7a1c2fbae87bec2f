#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs, then hold it against the transistors.

The transistor part is one ngspice process on the whole converter at 1.2 V and 27 C: the test-mode
search, SDO, the thresholds at mid-code (the slice offsets) and the thresholds at the searched code.
The same waveforms give the taps and the decision time against overdrive. The trim_step bench gives the
trim unit and its drift at three temperatures, and the track and noise benches run at the corner's own
supply and temperature. The model then runs at the transistor run's codes with its noise off.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import codes  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402
import trim_bench  # noqa: E402
from ngsession import NgSpice, NgSpiceError  # noqa: E402

SLICES = 7
MID_CODE = 16

# Bisection windows (mV) and steps, about each slice's own tap as the converter holds it. The window at
# mid-code lies about the threshold that the search foretells, which was seen within 4.2 mV of the one
# measured over a mismatch sample, so five steps give 0.75 mV. A threshold outside its window fails the run.
OFFSET_WINDOW = (-12.0, 12.0, 5)
TRIMMED_WINDOW = (-16.0, 16.0, 5)
UNIT_GUESS = 2.0e-3

# temperatures of the trim unit's drift, as the trim_step bench names them
DRIFT_TEMPS = {-40.0: "m40", 27.0: "27", 85.0: "85"}

# corners whose record gives the SNDR
SNDR_CORNERS = ("ss_hot", "ss_cold")
RECORD_SAMPLES = 4096
RECORD_RATE = 250e6
RECORD_TONE = 120e6
RECORD_LEVEL_DB = -1.0

# the model's parameter names, in the order written
PARAMETERS = (
    [f"tap{k}" for k in range(1, SLICES + 1)]
    + ["track_bandwidth", "track_delay", "pedestal_offset", "pedestal_gain"]
    + [f"offset{k}" for k in range(1, SLICES + 1)]
    + [f"unit{k}" for k in range(1, SLICES + 1)]
    + ["unit_tc1", "unit_tc2", "temp", "noise_rms", "lck_delay", "decision_t0", "decision_tau", "decision_min"]
)


class BenchError(RuntimeError):
    pass


# fits
def fit_line(x, y):
    """Least-squares slope and intercept."""
    x = measure.finite_array(x, "x", minimum=2)
    y = measure.finite_array(y, "y", minimum=2)
    if x.size != y.size:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if np.ptp(x) == 0:
        raise ValueError("x holds one value only")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_pedestal(applied, held):
    """Held difference = applied + pedestal_offset + pedestal_gain * applied."""
    slope, intercept = fit_line(applied, np.asarray(held, dtype=float) - np.asarray(applied, dtype=float))
    return intercept, slope


def fit_drift(temps, units):
    """unit(T) = unit(27) * (1 + tc1 (T - 27) + tc2 (T - 27)^2) through three temperatures."""
    temps = measure.finite_array(temps, "temperatures", minimum=3)
    units = measure.finite_array(units, "units", minimum=3)
    if 27.0 not in temps:
        raise ValueError("the drift needs the unit at 27 C")
    reference = units[list(temps).index(27.0)]
    if reference <= 0:
        raise ValueError(f"trim unit {reference} at 27 C is not positive")
    tc2, tc1, constant = np.polyfit(temps - 27.0, units / reference - 1.0, 2)
    return float(tc1), float(tc2)


def fit_decision(overdrives, times, reference=1e-3):
    """t = t0 + tau ln(reference / |overdrive|) through the trials that regenerated (1 mV and less to 20 mV)."""
    overdrives = np.abs(measure.finite_array(overdrives, "overdrives", minimum=3))
    times = measure.finite_array(times, "decision times", minimum=3)
    if overdrives.size != times.size:
        raise ValueError(f"{overdrives.size} overdrives against {times.size} times")
    used = (overdrives > 0) & (overdrives <= 20e-3)
    if np.count_nonzero(used) < 3 or np.ptp(np.log(overdrives[used])) < math.log(4):
        raise ValueError("too few decisions below 20 mV of overdrive, or too narrow a range, for a fit")
    slope, t0 = fit_line(np.log(reference / overdrives[used]), times[used])
    if slope <= 0:
        raise ValueError(f"decision time falls as the overdrive falls (slope {slope:.3e} s)")
    return t0, slope, float(np.min(times))


def worst_difference(first, second):
    """Largest |first - second| over the slices, whichever order they come in."""
    first = measure.finite_array(first, "first", minimum=1)
    second = measure.finite_array(second, "second", minimum=1)
    if first.size != second.size:
        raise ValueError(f"{first.size} thresholds against {second.size}")
    return float(np.max(np.abs(first - second)))


def write_parameters(path, values, notes):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"parameters not fitted: {', '.join(missing)}")
    lines = ["# dervish model parameters, written by tools/model_bench.py", *[f"# {note}" for note in notes]]
    lines += [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(text):
    """The 'name = number' lines that a deck echoes."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and measure.is_number(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


# transistor run of the whole converter
class Session(trim_bench.Session):
    SAVED = trim_bench.Session.SAVED + ["xmacro.xadc.lck"] + [f"xmacro.xadc.t{k}" for k in range(1, SLICES + 1)] + [
        f"xmacro.xadc.xs{k}.{node}" for k in range(1, SLICES + 1) for node in ("qp", "qn")]


def decision_times(spice, vdd, groups):
    """LCK to D of every slice in every bisection trial: the StrongARM's split to half supply plus the SR latch.

    A trial of one slice is a sample at a known overdrive for the other six as well. D moves only when a
    slice changes its answer, so the latch's own delay is the median over the decisions where it did.
    """
    t = spice.vector("time")
    lck = spice.vector("xmacro.xadc.lck")
    half = vdd / 2
    split_of = {k: np.abs(spice.vector(f"xmacro.xadc.xs{k}.qp") - spice.vector(f"xmacro.xadc.xs{k}.qn"))
                for k in range(1, SLICES + 1)}
    d_of = {k: spice.vector(f"d{k - 1}") for k in range(1, SLICES + 1)}
    overdrives, splits, latch_delays = [], [], []
    for trials, found in groups:
        for _, level, edge in trials:
            start = np.searchsorted(t, edge)
            stop = np.searchsorted(t, edge + trim_bench.PERIOD)
            window = t[start:stop]
            rise, _ = measure.first_crossing(window, lck[start:stop], half)
            if rise is None:
                raise BenchError(f"no LCK edge after the sampling edge at {edge:.4e} s")
            for k in range(1, SLICES + 1):
                split, _ = measure.first_crossing(window, split_of[k][start:stop], half)
                if split is None or split < rise:
                    raise BenchError(f"slice {k} did not decide after the edge at {edge:.4e} s")
                d = d_of[k][start:stop]
                moved, _ = measure.first_crossing(window, np.abs(d - d[0]), half)
                if moved is not None and moved > split:
                    latch_delays.append(moved - split)
                overdrives.append(level - found[k - 1])
                splits.append(split - rise)
    if len(latch_delays) < 3:
        raise BenchError(f"D moved in only {len(latch_delays)} decisions, too few for the SR latch delay")
    latch = float(np.median(latch_delays))
    return np.array(overdrives), np.array(splits) + latch, latch


def transistor_stage(folder):
    spice = NgSpice()
    spice.load_kit_models()
    spice.cmd("set ng_nomodcheck")
    spice.source(str(folder / "model_converter.sp"))
    try:
        spice.cmd("alterparam vdd=1.2")
        spice.cmd("alterparam vddd=1.2")
        spice.cmd("reset")
        spice.cmd("option temp=27")
        session = Session(spice, 1.2)

        session.set_fuses(trim_bench.code_bits([MID_CODE] * SLICES))
        session.set_test(True)
        session.run_to(session.edge(trim_bench.SEARCH_EDGES))
        t = spice.vector("time")
        word = codes.serial_word(t, spice.vector("clk"), spice.vector("done"), spice.vector("sdo"))
        session.check_code([session.now], word, "end of search")

        edges = np.array([session.edge(n) for n in range(3, trim_bench.SEARCH_EDGES - 1)])
        taps = [float(np.mean(measure.sample(t, spice.vector(f"xmacro.xadc.t{k}")
                                             - spice.vector(f"xmacro.xadc.t{SLICES + 1 - k}"), edges)))
                for k in range(1, SLICES + 1)]

        session.set_test(False)
        session.set_input(0.0)
        mid = trim_bench.code_bits([MID_CODE] * SLICES)
        session.set_fuses(mid)
        trim_bench.settle(session)
        trials = []
        foretold = [tap - UNIT_GUESS * (2 * code - 2 * MID_CODE - 1) for tap, code in zip(taps, codes.slice_codes(word))]
        mid_thresholds = trim_bench.thresholds(session, OFFSET_WINDOW, mid, f"code {MID_CODE}", trials, foretold)

        session.set_fuses(word)
        trim_bench.settle(session)
        trimmed_trials = []
        trimmed = trim_bench.thresholds(session, TRIMMED_WINDOW, word, "trimmed at 1.2 V +27 C", trimmed_trials, taps)

        overdrives, times, latch = decision_times(
            spice, 1.2, [(trials, mid_thresholds), (trimmed_trials, trimmed)])
        return {
            "word": word,
            "taps": taps,
            "mid": list(mid_thresholds),
            "trimmed": list(trimmed),
            "overdrives": list(overdrives),
            "decision_times": list(times),
            "latch_delay": latch,
        }
    finally:
        (folder / "model_transistor.log").write_text(spice.log())


def stage(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = transistor_stage(folder)
    except (NgSpiceError, BenchError, trim_bench.BenchError, ValueError) as error:
        print(f"{arguments.stage}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(result))
    return 0


def run_stage(folder, name, *extra):
    out = folder / f"model_{name}.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--stage", name, "--out", str(out), *extra]
    done = subprocess.run(command, text=True, capture_output=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"stage {name} failed (exit {done.returncode})")
    return json.loads(out.read_text())


# block benches at the corner's supply and temperature
def block_run(folder, name, header, netlist):
    """Run a bench deck of benches/ with the corner's models and cells, and return its echoed figures."""
    source = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join([source[0], f".include {header}", f".include {netlist}", *source[1:]]) + "\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    # the kit's start-up file reads the kit's name from PDK
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True, capture_output=True, env=environment)
    (folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"bench {name} failed (exit {done.returncode})")
    return done.stdout


def track_parameters(text):
    figures = read_figures(text)
    needed = ["bw_mhz", "clkgen_lck_ns", "clkgen_close_ns"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"the track bench printed no {', '.join(missing)}")
    held = [float(value) for value in re.findall(r"^ped_held\s*=\s*(\S+)", text, re.M)]
    applied = [float(value) for value in re.findall(r"^ped_applied\s*=\s*(\S+)", text, re.M)]
    if len(held) != 3 or len(applied) != 3:
        raise BenchError(f"the track bench printed {len(held)} held and {len(applied)} applied levels, not 3")
    offset, gain = fit_pedestal(applied, held)
    return {
        "track_bandwidth": figures["bw_mhz"] * 1e6,
        "track_delay": figures["clkgen_close_ns"] * 1e-9,
        "lck_delay": figures["clkgen_lck_ns"] * 1e-9,
        "pedestal_offset": offset,
        "pedestal_gain": gain,
    }


def noise_parameters(text):
    figures = read_figures(text)
    if "vn_in_mv" not in figures:
        raise BenchError("the noise bench printed no vn_in_mv")
    return {"noise_rms": figures["vn_in_mv"] * 1e-3}


# the model in Icarus
def model_run(folder, bench, plusargs):
    vvp = folder / f"model_{bench}.vvp"
    if not vvp.is_file():
        compile_ = subprocess.run(
            ["iverilog", "-g2012", "-o", str(vvp), "-s", bench,
             str(ROOT / "model" / "dervish_model.sv"), str(ROOT / "model" / f"{bench}.sv"),
             str(ROOT / "rtl" / "dervish_logic.sv")],
            text=True, capture_output=True)
        if compile_.returncode != 0:
            raise BenchError(f"iverilog {bench}: {compile_.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=folder, text=True, capture_output=True)
    (folder / f"model_{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise BenchError(f"model {bench} failed (exit {done.returncode}): {done.stdout.strip()[-300:]}")
    return read_figures(done.stdout)


def codes_argument(code_list):
    return "+codes=" + ",".join(str(code) for code in code_list)


def model_thresholds(folder, params, code_list):
    figures = model_run(folder, "threshold_tb", [f"+params={params}", codes_argument(code_list)])
    try:
        return np.array([figures[f"threshold{k}"] for k in range(1, SLICES + 1)])
    except KeyError as error:
        raise BenchError(f"the model printed no {error.args[0]}") from None


def model_search(folder, params, seed):
    figures = model_run(folder, "search_tb", [f"+params={params}", f"+seed={seed}", "+noise=1"])
    try:
        return [int(figures[f"code{k}"]) for k in range(1, SLICES + 1)]
    except KeyError as error:
        raise BenchError(f"the model printed no {error.args[0]}") from None


def model_record(folder, params, code_list, seed, samples, rate, frequency, amplitude):
    out = folder / f"record_{frequency / 1e6:.3f}MHz_{rate / 1e6:.0f}MSs.txt"
    figures = model_run(folder, "record_tb", [
        f"+params={params}", codes_argument(code_list), f"+seed={seed}", "+noise=1",
        f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.9g}", f"+period={1 / rate:.9g}",
        f"+samples={samples}", f"+out={out}"])
    if "misses" not in figures:
        raise BenchError("the record printed no count of lost decisions")
    return spectrum.read_record(out, samples), int(figures["misses"])


def sndr_pair(folder, params, code_list, seed, rate=RECORD_RATE, frequency=None, samples=RECORD_SAMPLES):
    """SNDR of the model and of the ideal quantizer for one coherent tone at -1 dBFS."""
    frequency = frequency or spectrum.coherent_frequency(samples, rate, RECORD_TONE)
    cycles = spectrum.coherent_cycles(samples, rate, frequency)
    amplitude = spectrum.FULL_SCALE * 10 ** (RECORD_LEVEL_DB / 20)
    recorded, misses = model_record(folder, params, code_list, seed, samples, rate, frequency, amplitude)
    ideal = spectrum.ideal_codes(spectrum.sine(samples, rate, frequency, amplitude))
    return frequency, spectrum.sndr_db(recorded, cycles), spectrum.sndr_db(ideal, cycles), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["transistor"])
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    if arguments.stage:
        return stage(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model bench: {tool} not found", file=sys.stderr)
            return 2
    lines = trim_bench.deck_lines(header, netlist)
    (folder / "model_converter.sp").write_text("\n".join(lines) + "\n")

    try:
        track = track_parameters(block_run(folder, "track", header, netlist))
        noise = noise_parameters(block_run(folder, "noise", header, netlist))
        steps = read_figures(block_run(folder, "trim_step", header, netlist))
        transistors = run_stage(folder, "transistor")

        word = transistors["word"]
        searched = codes.slice_codes(word)
        (folder / "model_codes.txt").write_text(" ".join(map(str, searched)) + "\n")
        t0, tau, fastest = fit_decision(transistors["overdrives"], transistors["decision_times"])
        try:
            drift = [steps[f"step_mv_{name}"] for name in DRIFT_TEMPS.values()]
        except KeyError as error:
            raise BenchError(f"the trim_step bench printed no {error.args[0]}") from None
        tc1, tc2 = fit_drift(list(DRIFT_TEMPS), drift)
        # one unit for every slice, from the block at 27 C: half the step of one code
        units = np.full(SLICES, steps["step_mv_27"] * 1e-3 / 2)
        taps = np.array(transistors["taps"])
        gain, pedestal = track["pedestal_gain"], track["pedestal_offset"]
        # a threshold seen at the input is the slice's own threshold taken back through the pedestal
        slice_mid = np.array(transistors["mid"]) * (1 + gain) + pedestal
        offsets = slice_mid - taps - units * (2 * MID_CODE - 31)

        values = {**track, **noise, "unit_tc1": tc1, "unit_tc2": tc2, "decision_t0": t0, "decision_tau": tau,
                  "decision_min": fastest}
        for k in range(1, SLICES + 1):
            values[f"tap{k}"] = taps[k - 1]
            values[f"offset{k}"] = offsets[k - 1]
            values[f"unit{k}"] = units[k - 1]
        notes = [f"corner {corner}, seed {seed}",
                 "taps, offsets and decision time from the converter at 1.2 V and 27 C",
                 "unit and its drift from the trim_step bench at -40, 27 and 85 C",
                 f"track, pedestal and noise from the track and noise benches at the corner ({temp:g} C)"]
        agreement_params = folder / "model_27C.params"
        write_parameters(agreement_params, {**values, "temp": 27.0}, notes + ["temp 27 C for the agreement"])
        corner_params = folder / "model.params"
        write_parameters(corner_params, {**values, "temp": temp}, notes + [f"temp {temp:g} C for records"])

        predicted = model_thresholds(folder, agreement_params, searched)
        noisy = model_search(folder, agreement_params, seed)
    except (BenchError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    trimmed = np.array(transistors["trimmed"])
    for name in PARAMETERS:
        print(f"fit_{name} = {values[name] if name != 'temp' else temp:.6g}")
    print(f"sr_latch_delay_ns = {transistors['latch_delay'] * 1e9:.4f}")
    print("transistor codes " + " ".join(map(str, searched)))
    print("model codes, noise on " + " ".join(map(str, noisy)))
    print("transistor thresholds at those codes: " + " ".join(f"{v * 1e3:.2f}" for v in trimmed) + " mV")
    print("model thresholds at those codes: " + " ".join(f"{v * 1e3:.2f}" for v in predicted) + " mV")
    print(f"search_code_difference = {max(abs(a - b) for a, b in zip(noisy, searched))}")
    print(f"threshold_agreement_mv = {worst_difference(predicted, trimmed) * 1e3:.3f}")

    if corner in SNDR_CORNERS:
        try:
            frequency, model_db, ideal_db, misses = sndr_pair(folder, corner_params, searched, seed)
        except (BenchError, spectrum.SpectrumError, ValueError) as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        print(f"tone_mhz = {frequency / 1e6:.4f}")
        print(f"record_lost_decisions = {misses}")
        print(f"sndr_db = {model_db:.3f}")
        print(f"sndr_ideal_db = {ideal_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
