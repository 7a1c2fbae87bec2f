#!/usr/bin/env python3
"""Decision time against overdrive from the model bench's copy of the decision bench, with the fitted law over it."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LAW = ("decision_t0", "decision_tau", "decision_min")
REFERENCE = 1e-3
AXIS_MV = (0.1, 300.0)


def read_trials(path):
    """Signed overdrives (V) and LCK to D times (s) from model_decision.json."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ValueError(f"cannot open {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} does not hold a JSON object")
    missing = [key for key in ("overdrives", "decision_times") if key not in record]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    overdrives = measure.finite_array(record["overdrives"], f"{path} overdrives")
    times = measure.finite_array(record["decision_times"], f"{path} decision_times")
    if overdrives.size != times.size:
        raise ValueError(f"{path} has {overdrives.size} overdrives against {times.size} decision times")
    if np.any(times <= 0):
        raise ValueError(f"{path} has a decision time that is not positive")
    return overdrives, times


def read_law(path):
    """decision_t0, decision_tau and decision_min from a model parameter file of `name value` lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot open {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not `name value`: {line.strip()!r}")
        name, text = fields
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = text
    missing = [name for name in LAW if name not in values]
    if missing:
        raise ValueError(f"{path} has no value for {', '.join(missing)}")
    return tuple(measure.finite_scalar(values[name], f"{path} {name}") for name in LAW)


def fitted_time(overdrive, t0, tau, fastest):
    return np.maximum(fastest, t0 + tau * np.log(REFERENCE / np.abs(overdrive)))


def plot(overdrives, times, law, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    magnitude = np.abs(overdrives) * 1e3
    for chosen, marker, label in ((overdrives > 0, "o", "overdrive above"), (overdrives < 0, "v", "overdrive below")):
        axes.plot(magnitude[chosen], times[chosen] * 1e9, marker, markersize=3, alpha=0.5, linestyle="none",
                  label=f"{label} the threshold")
    grid = np.geomspace(*AXIS_MV, 400)
    t0, tau, fastest = law
    axes.plot(grid, fitted_time(grid * 1e-3, *law) * 1e9, color="black", linewidth=1.0,
              label=f"fit: t0 {t0 * 1e9:.3f} ns, tau {tau * 1e12:.1f} ps, floor {fastest * 1e9:.3f} ns")
    axes.set_xscale("log")
    axes.set_xlim(*AXIS_MV)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("|overdrive| (mV)")
    axes.set_ylabel("LCK to D (ns)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Decision time of slices 1, 4 and 7, decision bench at the corner\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trials", help="model_decision.json of a model bench run")
    parser.add_argument("params", help="model.params of the same run")
    parser.add_argument("run", help="the command that made the run, for the title")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    try:
        overdrives, times = read_trials(arguments.trials)
        law = read_law(arguments.params)
        plot(overdrives, times, law, arguments.run, arguments.png)
    except (ValueError, OSError) as error:
        sys.exit(f"plot_decision: {error}")
    magnitude = np.abs(overdrives) * 1e3
    outside = np.count_nonzero((magnitude < AXIS_MV[0]) | (magnitude > AXIS_MV[1]))
    print(f"{overdrives.size} decisions, {outside} beyond the axis of {AXIS_MV[0]:g} to {AXIS_MV[1]:g} mV, "
          f"decision at 1 mV {law[0] * 1e9:.3f} ns, {arguments.png}")


if __name__ == "__main__":
    main()
