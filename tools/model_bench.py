#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs and end codes, then hold it against the transistors.

Each slice's offset and trim unit come from its thresholds at codes 0 and 31, bisected in the converter
at 1.2 V and 27 C after the test-mode search. The drift of offset and unit over supply and temperature
comes from the trim_step block, the decision law from a copy of the decision bench at the corner, and the
track-and-hold and noise from their benches. The model then predicts the thresholds at the searched codes
at the corner's own supply and temperature (a mismatch sample: at 1.2 V 27 C, 1.32 V -40 C and
1.08 V 85 C), and each prediction is held against the converter's own threshold there, measured in an
ngspice process of its own after the trim at 1.2 V and 27 C.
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
TRIM_SUPPLY = 1.2
TRIM_TEMP = 27.0

# supply and temperature points where a mismatch sample is compared
SAMPLE_POINTS = [(1.2, 27.0), (1.32, -40.0), (1.08, 85.0)]

# Bisection windows (mV) and steps. The end codes lie about the threshold that the searched code and the
# trim_step unit foretell; the unit spreads about 5% between slices, which is 4.5 mV over the 44 units from
# code 9 to 31, so +-20 mV keeps 4 sigma. The compared thresholds lie about the tap, where drift after
# trim is under 10 mV. A threshold in the outermost bin fails the run.
END_WINDOW = (-20.0, 20.0, 6)
COMPARE_WINDOW = (-16.0, 16.0, 6)

# decision bench copy: overdrives of the fitted points, and the bisection bin of that bench
DECISION_OVERDRIVES = (0.3e-3, 1e-3, 10e-3)
DECISION_BIN = 6e-3 / 2**6
DECISION_INSTANCES = ("1p", "1n", "4p", "4n", "7p", "7n")
DECISION_MARKER = "* 1 mV past that threshold"

# corners whose record gives the SNDR
SNDR_CORNERS = ("ss_hot", "ss_cold")
RECORD_SAMPLES = 4096
RECORD_RATE = 250e6
RECORD_TONE = 120e6
RECORD_LEVEL_DB = -1.0

DRIFT_TERMS = ("tc1", "tc2", "vc", "tvc")

# the model's parameter names, in the order written
PARAMETERS = (
    [f"tap{k}" for k in range(1, SLICES + 1)]
    + ["track_bandwidth", "track_delay", "pedestal_offset", "pedestal_gain"]
    + [f"offset{k}" for k in range(1, SLICES + 1)]
    + [f"unit{k}" for k in range(1, SLICES + 1)]
    + ["unit_tc1", "unit_tc2", "temp", "noise_rms", "lck_delay", "decision_t0", "decision_tau", "decision_min"]
    + ["supply", "unit_vc", "unit_tvc", "offset_tc1", "offset_tc2", "offset_vc", "offset_tvc"]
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


def fit_slices(lowest, highest, taps, pedestal_offset, pedestal_gain):
    """Offset and unit of each slice from its thresholds at codes 0 and 31, seen at the input.

    At the preamp a threshold is tap + offset + unit (2c - 31), so code 0 and code 31 lie 62 units apart
    about tap + offset. The pedestal is taken out first.
    """
    lowest = measure.finite_array(lowest, "code 0 thresholds", minimum=SLICES)
    highest = measure.finite_array(highest, "code 31 thresholds", minimum=SLICES)
    taps = measure.finite_array(taps, "taps", minimum=SLICES)
    if not lowest.size == highest.size == taps.size == SLICES:
        raise ValueError(f"{lowest.size}, {highest.size} and {taps.size} values, not {SLICES} of each")
    low = lowest * (1 + pedestal_gain) + pedestal_offset
    high = highest * (1 + pedestal_gain) + pedestal_offset
    units = (high - low) / 62
    if np.any(units <= 0):
        raise ValueError(f"code 31 is not above code 0 at slices {(np.flatnonzero(units <= 0) + 1).tolist()}")
    return (low + high) / 2 - taps, units


def fit_drift(points, reference=(TRIM_SUPPLY, TRIM_TEMP)):
    """Ratio to the reference point as 1 + tc1 dT + tc2 dT^2 + vc dV + tvc dT dV, least squares.

    points maps (supply, temperature) to a value; the reference point must be among them.
    """
    if reference not in points:
        raise ValueError(f"the drift needs a value at {reference[0]} V and {reference[1]:g} C")
    base = measure.finite_scalar(points[reference], "value at the reference point")
    if base == 0:
        raise ValueError("the value at the reference point is zero")
    rows, ratios = [], []
    for (supply, temp), value in points.items():
        rise, lift = temp - reference[1], supply - reference[0]
        rows.append([rise, rise * rise, lift, rise * lift])
        ratios.append(measure.finite_scalar(value, f"value at {supply} V {temp:g} C") / base - 1)
    rows = np.array(rows)
    temps = {temp for _, temp in points}
    supplies = {supply for supply, _ in points}
    if len(temps) < 3 or len(supplies) < 2 or np.linalg.matrix_rank(rows) < 4:
        raise ValueError("the drift needs three temperatures and two supplies")
    terms, *_ = np.linalg.lstsq(rows, np.array(ratios), rcond=None)
    worst = float(np.max(np.abs(rows @ terms - np.array(ratios))))
    return dict(zip(DRIFT_TERMS, map(float, terms))), worst


def drift_ratio(terms, supply, temp):
    rise, lift = temp - TRIM_TEMP, supply - TRIM_SUPPLY
    return 1 + terms["tc1"] * rise + terms["tc2"] * rise * rise + terms["vc"] * lift + terms["tvc"] * rise * lift


def fit_decision(overdrives, times, reference=1e-3):
    """t = t0 + tau ln(reference / |overdrive|) through points of at least three overdrives.

    An overdrive under two bins of the decision bench's bisection is not known to better than +-25%,
    so such a point is refused. The floor is the fastest time seen.
    """
    overdrives = np.abs(measure.finite_array(overdrives, "overdrives", minimum=3))
    times = measure.finite_array(times, "decision times", minimum=3)
    if overdrives.size != times.size:
        raise ValueError(f"{overdrives.size} overdrives against {times.size} times")
    if np.any(overdrives < 2 * DECISION_BIN):
        raise ValueError(f"an overdrive of {np.min(overdrives) * 1e3:.3f} mV is under two bins of the bench")
    if np.any(times <= 0):
        raise ValueError("a decision time is not positive")
    if len(set(overdrives.tolist())) < 3 or np.ptp(np.log(overdrives)) < math.log(10):
        raise ValueError("the decision law needs three overdrives over at least a decade")
    slope, t0 = fit_line(np.log(reference / overdrives), times)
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


def worst_agreement(pairs):
    """Largest difference over every compared point and slice, with the point where it lies."""
    if not pairs:
        raise ValueError("no point was compared")
    worst, where = -1.0, None
    for point, predicted, measured in pairs:
        difference = worst_difference(predicted, measured)
        if difference > worst:
            worst, where = difference, point
    return worst, where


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


# run conditions
def compare_points(environment):
    """Supply and temperature points of this run, and whether it is a mismatch sample.

    signoff sets SIGNOFF_SEED for a mismatch sample and leaves it empty for the nominal run.
    """
    seed = environment.get("SIGNOFF_SEED")
    if seed is None:
        raise BenchError("SIGNOFF_SEED is not set, so a sample cannot be told from the nominal run")
    seed = seed.strip()
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a number")
    if seed:
        return list(SAMPLE_POINTS), True
    try:
        supply = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is missing or not a number") from None
    return [(supply, temp)], False


def check_header(text, sample):
    """The header's models must be the mismatch ones exactly when the run is a sample."""
    sections = re.findall(r"^\.lib\s+\S+\s+(\S+)", text, re.M | re.I)
    if not sections:
        raise BenchError("the header loads no model section")
    mismatch = [section.endswith("_mismatch") for section in sections if section.startswith("mos_")]
    if not mismatch or all(mismatch) != sample or any(mismatch) != sample:
        raise BenchError(f"the header's MOS sections {sections} do not match a {'sample' if sample else 'nominal'} run")


def point_header(text, supply, temp):
    """The corner's header with its supply and temperature replaced."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".temp":
            line, _ = f".temp {temp:g}", found.add("temp")
        elif re.match(r"^\.param\s+vdd\s*=", line, re.I):
            line, _ = f".param vdd={supply:g}", found.add("vdd")
        elif re.match(r"^\.param\s+vddd\s*=", line, re.I):
            line, _ = f".param vddd={supply:g}", found.add("vddd")
        lines.append(line)
    missing = {"temp", "vdd", "vddd"} - found
    if missing:
        raise BenchError(f"the header sets no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def number_list(values):
    """Numbers as a comma-separated argument that reads back exactly."""
    return ",".join(repr(float(value)) for value in values)


def point_name(supply, temp):
    return f"{supply:g}V_{temp:+g}C".replace("+", "p").replace("-", "m").replace(".", "p")


# transistor runs of the whole converter
class Session(trim_bench.Session):
    SAVED = trim_bench.Session.SAVED + [f"xmacro.xadc.t{k}" for k in range(1, SLICES + 1)]


def foretell(taps, searched, unit, pedestal_offset, pedestal_gain, code):
    """Input threshold at a code, from the searched code: offset + unit (2c - 32) is about zero there."""
    at_preamp = np.array(taps) + unit * (2 * code - 2 * np.array(searched) + 1)
    return (at_preamp - pedestal_offset) / (1 + pedestal_gain)


def search_stage(spice, arguments):
    """The search at 1.2 V and 27 C, the taps, the thresholds at codes 0 and 31, and at the word if asked."""
    trim_bench.start(spice, TRIM_SUPPLY, TRIM_TEMP)
    session = Session(spice, TRIM_SUPPLY)
    session.set_fuses(trim_bench.code_bits([MID_CODE] * SLICES))
    session.set_test(True)
    session.run_to(session.edge(trim_bench.SEARCH_EDGES))
    t = spice.vector("time")
    word = codes.serial_word(t, spice.vector("clk"), spice.vector("done"), spice.vector("sdo"))
    session.check_code([session.now], word, "end of search")
    searched = codes.slice_codes(word)

    edges = np.array([session.edge(n) for n in range(3, trim_bench.SEARCH_EDGES - 1)])
    taps = [float(np.mean(measure.sample(t, spice.vector(f"xmacro.xadc.t{k}")
                                         - spice.vector(f"xmacro.xadc.t{SLICES + 1 - k}"), edges)))
            for k in range(1, SLICES + 1)]

    session.set_test(False)
    session.set_input(0.0)
    result = {"word": word, "taps": taps}
    for name, code in (("lowest", 0), ("highest", 31)):
        bits = trim_bench.code_bits([code] * SLICES)
        session.set_fuses(bits)
        trim_bench.settle(session)
        centers = foretell(taps, searched, arguments.unit, arguments.pedestal_offset, arguments.pedestal_gain, code)
        result[name] = list(trim_bench.thresholds(session, END_WINDOW, bits, f"code {code}", None, centers))
    if arguments.compare:
        session.set_fuses(word)
        trim_bench.settle(session)
        result["trimmed"] = list(trim_bench.thresholds(
            session, COMPARE_WINDOW, word, f"trimmed at {TRIM_SUPPLY} V {TRIM_TEMP:+.0f} C", None, taps))
    return result


def trimmed_stage(spice, arguments):
    """Thresholds at the searched word at one supply and temperature, in a process of its own."""
    word = [int(bit) for bit in arguments.word]
    taps = [float(value) for value in arguments.taps.split(",")]
    session = trim_bench.start(spice, arguments.supply, arguments.temp)
    session.set_fuses(word)
    trim_bench.settle(session)
    what = f"trimmed at {arguments.supply} V {arguments.temp:+.0f} C"
    return {"trimmed": list(trim_bench.thresholds(session, COMPARE_WINDOW, word, what, None, taps))}


def stage(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spice = NgSpice()
    spice.load_kit_models()
    spice.cmd("set ng_nomodcheck")
    spice.source(str(folder / "model_converter.sp"))
    try:
        if arguments.stage == "search":
            result = search_stage(spice, arguments)
        else:
            result = trimmed_stage(spice, arguments)
        devices = trim_bench.matched_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        result["fingerprint"] = trim_bench.fingerprint(spice, devices)
    except (NgSpiceError, BenchError, trim_bench.BenchError, ValueError) as error:
        print(f"{arguments.stage}: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / f"model_{arguments.name}.log").write_text(spice.log())
    Path(arguments.out).write_text(json.dumps(result))
    return 0


def run_stage(folder, name, *extra):
    out = folder / f"model_{name}.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--stage", *extra, "--name", name, "--out", str(out)]
    done = subprocess.run(command, text=True, capture_output=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"stage {name} failed (exit {done.returncode})")
    return json.loads(out.read_text())


# block benches
def block_run(folder, name, header, netlist, source=None, tag=None):
    """Run a bench deck with the given header and cells, and return what it printed."""
    source = (source or (ROOT / "benches" / f"{name}.sp").read_text()).splitlines()
    deck = folder / f"model_{tag or name}.sp"
    deck.write_text("\n".join([source[0], f".include {header}", f".include {netlist}", *source[1:]]) + "\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    # the kit's start-up file reads the kit's name from PDK
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True, capture_output=True, env=environment)
    (folder / f"model_{tag or name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"bench {tag or name} failed (exit {done.returncode})")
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


def trim_step_points(text):
    """Gain and one code's step (V) of the trim_step block at each (supply, temperature) it printed."""
    gains, steps = {}, {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = re.match(r"^point supply (\S+) temp (\S+) gain (\S+) step_mv (\S+)\s*$", line)
        if not match or not all(measure.is_number(field) for field in match.groups()):
            raise BenchError(f"the trim_step bench printed an unreadable line: {line!r}")
        supply, temp, gain, step = map(float, match.groups())
        if not (math.isfinite(gain) and math.isfinite(step)) or gain <= 0 or step <= 0:
            raise BenchError(f"the trim_step bench gives gain {gain} and step {step} mV at {supply} V {temp:g} C")
        if (supply, temp) in gains:
            raise BenchError(f"the trim_step bench printed {supply} V {temp:g} C twice")
        gains[(supply, temp)] = gain
        steps[(supply, temp)] = step * 1e-3
    if (TRIM_SUPPLY, TRIM_TEMP) not in gains:
        raise BenchError("the trim_step bench printed no point at 1.2 V and 27 C")
    return gains, steps


def drift_parameters(gains, steps):
    """Offset and unit drift laws from the block.

    The offset is taken as the StrongARM's own, referred to the input through the preamp, so it follows
    the inverse of the preamp gain. The unit follows the block's step.
    """
    offset_terms, offset_fit = fit_drift({point: 1 / gain for point, gain in gains.items()})
    unit_terms, unit_fit = fit_drift(steps)
    values = {f"offset_{name}": value for name, value in offset_terms.items()}
    values.update({f"unit_{name}": value for name, value in unit_terms.items()})
    return values, max(offset_fit, unit_fit)


def decision_deck(source):
    """The decision bench with its last run replaced by one run at each overdrive of the fit."""
    if DECISION_MARKER not in source:
        raise BenchError("the decision bench has no run at 1 mV past the threshold to replace")
    head = source[:source.index(DECISION_MARKER)]
    # A 20 ps maximum step took a third of the CPU and moved no decision time by more than 5 ps at
    # ss_cold against the bench's own 5 ps print step.
    head, count = re.subn(r"^(\s*tran 5p 7\.4n)\s*$", r"\1 0 20p", head, flags=re.M)
    if count != 1:
        raise BenchError(f"the decision bench has {count} bisection transients, not one")
    # The deck's +-3 mV window holds the nominal dice only, since its first guess from an operating
    # point misses the StrongARM's own offset; a mismatch sample gets +-24 mV in nine steps, which
    # keeps the deck's 0.094 mV bins.
    for old, new in (("- 3m\n", "- 24m\n"), ("+ 3m\n", "+ 24m\n"), ("const.step < 6\n", "const.step < 9\n"),
                     ("> 2.9m\n", "> 23.9m\n")):
        if head.count(old) != 1:
            raise BenchError(f"the decision bench's bisection has no single line ending in {old.strip()!r}")
        head = head.replace(old, new)
    levels = " ".join(f"{level:g}" for level in DECISION_OVERDRIVES)
    tail = f"""* decision time at each overdrive of the model's fit, one cycle after a full-scale sample on the other side
alterparam hist=1
foreach level {levels}
  alterparam ovd=$level
  reset
  tran 5p 11.5n 0 20p
  let half = v(vdda)[0]/2
  let tlck = -1
  meas tran tlck when v(lck)=$&half rise=1 td=8.9n
  if tlck < 8.9e-9
    echo "error: no LCK edge after the 9 ns sampling edge"
    quit 1
  end
  foreach out {' '.join(DECISION_INSTANCES)}
    let tq = -1
    if ( '$out' = '1p' ) or ( '$out' = '4p' ) or ( '$out' = '7p' )
      meas tran tq when v(d{{$out}})=$&half rise=1 td=8.9n
    else
      meas tran tq when v(d{{$out}})=$&half fall=1 td=8.9n
    end
    if tq < tlck
      echo "error: D of slice $out does not resolve $level"
      quit 1
    end
    let t_out = (tq - tlck)*1e9
    echo "decision overdrive $level instance $out ns $&t_out"
  end
end
.endc
.end
"""
    return head + tail


def decision_points(text):
    """Signed overdrives (V) and LCK to D times (s) that the decision copy printed, every one of them."""
    overdrives, times, seen = [], [], set()
    for line in text.splitlines():
        if not line.startswith("decision "):
            continue
        match = re.match(r"^decision overdrive (\S+) instance (\d[pn]) ns (\S+)\s*$", line)
        if not match or not measure.is_number(match.group(1)) or not measure.is_number(match.group(3)):
            raise BenchError(f"the decision bench printed an unreadable line: {line!r}")
        level, instance, nanoseconds = float(match.group(1)), match.group(2), float(match.group(3))
        if (level, instance) in seen or not math.isfinite(nanoseconds) or nanoseconds <= 0:
            raise BenchError(f"the decision bench gives {nanoseconds} ns twice or out of range: {line!r}")
        seen.add((level, instance))
        overdrives.append(level if instance.endswith("p") else -level)
        times.append(nanoseconds * 1e-9)
    expected = {(level, instance) for level in DECISION_OVERDRIVES for instance in DECISION_INSTANCES}
    if {(round(level, 12), instance) for level, instance in expected} != {(round(level, 12), instance) for level, instance in seen}:
        raise BenchError(f"the decision bench printed {len(seen)} of the {len(expected)} decisions")
    return overdrives, times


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


def argument_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["search", "trimmed"])
    parser.add_argument("--name", default="")
    parser.add_argument("--out")
    parser.add_argument("--unit", type=float, default=2e-3, help="unit that centres the end-code windows (V)")
    parser.add_argument("--pedestal-offset", type=float, default=0.0)
    parser.add_argument("--pedestal-gain", type=float, default=0.0)
    parser.add_argument("--compare", action="store_true", help="also bisect the thresholds at the searched word")
    parser.add_argument("--supply", type=float, default=TRIM_SUPPLY)
    parser.add_argument("--temp", type=float, default=TRIM_TEMP)
    parser.add_argument("--word", default="")
    parser.add_argument("--taps", default="")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)
    if arguments.stage:
        return stage(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model bench: {tool} not found", file=sys.stderr)
            return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        points, sample = compare_points(os.environ)
        header_text = Path(header).read_text()
        check_header(header_text, sample)
        corner_point = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    seed = int(os.environ["SIGNOFF_SEED"] or 1)
    reference = (TRIM_SUPPLY, TRIM_TEMP)
    (folder / "model_converter.sp").write_text("\n".join(trim_bench.deck_lines(header, netlist)) + "\n")

    try:
        # blocks
        # The track bench takes about 2 min, so it runs at the trim's point and the corner's only, and a
        # sample's other points take the pedestal at 1.2 V 27 C.
        tracks = {}
        for point in dict.fromkeys([reference, corner_point]):
            path = folder / f"header_{point_name(*point)}.spice"
            path.write_text(point_header(header_text, *point))
            tracks[point] = track_parameters(block_run(folder, "track", path, netlist, tag=f"track_{point_name(*point)}"))
        noise = noise_parameters(block_run(folder, "noise", header, netlist))
        gains, steps = trim_step_points(block_run(folder, "trim_step", header, netlist))
        drift, drift_residual = drift_parameters(gains, steps)
        decision_source = decision_deck((ROOT / "benches" / "decision.sp").read_text())
        overdrives, times = decision_points(block_run(folder, "decision", header, netlist, decision_source,
                                                      tag="decision_law"))
        t0, tau, fastest = fit_decision(overdrives, times)
        (folder / "model_decision.json").write_text(json.dumps(
            {"corner": corner, "overdrives": overdrives, "decision_times": times}))

        # converter: search and end codes at 1.2 V 27 C, then each compared point
        at_reference = tracks[reference]
        search = run_stage(folder, "search", "search", f"--unit={steps[reference] / 2!r}",
                           f"--pedestal-offset={at_reference['pedestal_offset']!r}",
                           f"--pedestal-gain={at_reference['pedestal_gain']!r}",
                           *(["--compare"] if reference in points else []))
        word = search["word"]
        searched = codes.slice_codes(word)
        (folder / "model_codes.txt").write_text(" ".join(map(str, searched)) + "\n")
        taps = np.array(search["taps"])
        measured = {}
        for point in points:
            if point == reference:
                measured[point] = np.array(search["trimmed"])
                continue
            # a value that starts with a minus sign is only read as a value in the --name=value form
            result = run_stage(folder, f"trimmed_{point_name(*point)}", "trimmed",
                               f"--supply={point[0]!r}", f"--temp={point[1]!r}",
                               f"--word={''.join(map(str, word))}", f"--taps={number_list(taps)}")
            if result["fingerprint"] != search["fingerprint"]:
                raise BenchError(f"the mismatch sample at {point[0]} V {point[1]:+.0f} C differs from the search's")
            measured[point] = np.array(result["trimmed"])

        # fit, from the end codes at 1.2 V 27 C only
        offsets, units = fit_slices(search["lowest"], search["highest"], taps,
                                    at_reference["pedestal_offset"], at_reference["pedestal_gain"])
        fitted = {**noise, **drift, "decision_t0": t0, "decision_tau": tau, "decision_min": fastest}
        for k in range(1, SLICES + 1):
            fitted[f"tap{k}"] = taps[k - 1]
            fitted[f"offset{k}"] = offsets[k - 1]
            fitted[f"unit{k}"] = units[k - 1]
        notes = [f"corner {corner}, {'seed ' + str(seed) if sample else 'nominal'}",
                 "taps, offsets and units from the converter at 1.2 V and 27 C, codes 0 and 31",
                 "offset and unit drift from the trim_step bench, decision law from the decision bench at the corner",
                 "track, pedestal and noise from their benches"]

        def parameters_at(point, name, drift_on=True):
            values = {**fitted, **tracks.get(point, at_reference), "supply": point[0], "temp": point[1]}
            if not drift_on:
                values.update({f"{law}_{term}": 0.0 for law in ("offset", "unit") for term in DRIFT_TERMS})
            path = folder / name
            write_parameters(path, values, notes + [f"at {point[0]:g} V and {point[1]:g} C"
                                                    + ("" if drift_on else ", drift terms zero")])
            return path

        pairs, pairs_without_drift = [], []
        for point in points:
            name = point_name(*point)
            predicted = model_thresholds(folder, parameters_at(point, f"model_{name}.params"), searched)
            pairs.append((point, predicted, measured[point]))
            frozen = model_thresholds(folder, parameters_at(point, f"model_{name}_no_drift.params", False), searched)
            pairs_without_drift.append((point, frozen, measured[point]))
        corner_params = parameters_at(corner_point, "model.params")
        noisy = model_search(folder, parameters_at(reference, "model_27C.params"), seed)
        worst, where = worst_agreement(pairs)
        worst_frozen, _ = worst_agreement(pairs_without_drift)
    except (BenchError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        value = corner_point[0] if name == "supply" else corner_point[1] if name == "temp" else fitted.get(
            name, tracks[corner_point].get(name))
        print(f"fit_{name} = {value:.6g}")
    print(f"drift_fit_residual = {drift_residual:.4g}")
    print("transistor codes " + " ".join(map(str, searched)))
    print("model codes, noise on " + " ".join(map(str, noisy)))
    print("code 0 thresholds: " + " ".join(f"{v * 1e3:.2f}" for v in search["lowest"]) + " mV")
    print("code 31 thresholds: " + " ".join(f"{v * 1e3:.2f}" for v in search["highest"]) + " mV")
    for (point, predicted, found), (_, frozen, _) in zip(pairs, pairs_without_drift):
        label = f"{point[0]:g} V {point[1]:+g} C"
        print(f"transistor thresholds at {label}: " + " ".join(f"{v * 1e3:.2f}" for v in found) + " mV")
        print(f"model thresholds at {label}: " + " ".join(f"{v * 1e3:.2f}" for v in predicted) + " mV")
        print(f"model without drift at {label}: " + " ".join(f"{v * 1e3:.2f}" for v in frozen) + " mV")
        print(f"agreement_mv_{point_name(*point)} = {worst_difference(predicted, found) * 1e3:.3f}")
    print(f"search_code_difference = {max(abs(a - b) for a, b in zip(noisy, searched))}")
    print(f"threshold_agreement_no_drift_mv = {worst_frozen * 1e3:.3f}")
    print(f"worst agreement at {where[0]:g} V {where[1]:+g} C")
    print(f"threshold_agreement_mv = {worst * 1e3:.3f}")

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
