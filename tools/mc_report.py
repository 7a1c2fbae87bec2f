#!/usr/bin/env python3
"""doc/mc.md and doc/mc.png from the sample folders of one mismatch run of the mc bench."""
import argparse
import datetime
import json
import math
import re
import sys
from pathlib import Path

LIMIT_MV = 12.5
POINTS = ["1v20_27", "1v08_m40", "1v32_m40", "1v08_85", "1v32_85"]
POINT_TITLES = {"1v20_27": "1.2 V 27 C", "1v08_m40": "1.08 V -40 C", "1v32_m40": "1.32 V -40 C",
                "1v08_85": "1.08 V 85 C", "1v32_85": "1.32 V 85 C"}
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class ReportError(RuntimeError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
        raise ReportError(f"{what} is not a finite number ({value!r})")
    return float(value)


def read_sample(folder):
    path = folder / "mc_result.json"
    if not path.is_file():
        raise ReportError(f"{folder.name}: no mc_result.json, so its simulation failed or never ran")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    errors = record.get("error_mv")
    if not isinstance(errors, dict) or sorted(errors) != sorted(POINTS):
        raise ReportError(f"{path}: the points are {sorted(errors) if isinstance(errors, dict) else errors}")
    code = record.get("code")
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise ReportError(f"{path}: code {code!r}")
    sample = {
        "number": int(SAMPLE_FOLDER.match(folder.name).group("number")),
        "code": code,
        "offset": number(record.get("offset_before_mv"), f"{path}: offset_before_mv"),
        "errors": {point: number(errors[point], f"{path}: {point}") for point in POINTS},
    }
    resolution = record.get("resolution_mv")
    if not isinstance(resolution, dict) or sorted(resolution) != ["error_mv", "offset_before_mv"]:
        raise ReportError(f"{path}: resolution_mv is {resolution!r}")
    sample["resolution"] = {name: number(value, f"{path}: resolution of {name}") for name, value in resolution.items()}
    if min(sample["resolution"].values()) <= 0:
        raise ReportError(f"{path}: resolution_mv {resolution}")
    sample["worst"] = max(sample["errors"].values(), key=abs)
    recorded = number(record.get("threshold_error_mv"), f"{path}: threshold_error_mv")
    if abs(recorded - abs(sample["worst"])) > 1e-6:
        raise ReportError(f"{path}: threshold_error_mv {recorded} is not the worst point {abs(sample['worst'])}")
    sample["time"] = path.stat().st_mtime
    return sample


def read_run(run_folder):
    bench = Path(run_folder) / "spec" / "mc"
    if not bench.is_dir():
        raise ReportError(f"{bench}: no such folder")
    folders = sorted((folder for folder in bench.iterdir() if SAMPLE_FOLDER.match(folder.name)),
                     key=lambda folder: int(SAMPLE_FOLDER.match(folder.name).group("number")))
    if not folders:
        raise ReportError(f"{bench}: no sample folder")
    corners = {SAMPLE_FOLDER.match(folder.name).group("corner") for folder in folders}
    if len(corners) != 1:
        raise ReportError(f"{bench}: samples of several corners {sorted(corners)}")
    samples, failures = [], []
    for folder in folders:
        try:
            samples.append(read_sample(folder))
        except ReportError as error:
            failures.append(str(error))
    if len({tuple(sorted(sample["resolution"].items())) for sample in samples}) > 1:
        raise ReportError(f"{bench}: the samples were bisected with different bins")
    return corners.pop(), samples, failures


def away(value):
    """Text of a far-edge figure, rounded away from zero to 0.01 mV so that it stays pessimistic."""
    return f"{math.copysign(math.ceil(round(abs(value) * 100, 6)) / 100, value):.2f}"


def summary(samples):
    worst = max(samples, key=lambda sample: abs(sample["worst"]))
    offsets = [sample["offset"] for sample in samples]
    return {
        "worst_sample": worst["number"],
        "worst_mv": abs(worst["worst"]),
        "offset_mean": sum(offsets) / len(offsets),
        "offset_sigma": (sum((value - sum(offsets) / len(offsets)) ** 2 for value in offsets) / max(len(offsets) - 1, 1)) ** 0.5,
        "largest_offset": max(offsets, key=abs),
        "codes": (min(sample["code"] for sample in samples), max(sample["code"] for sample in samples)),
        "over": [sample["number"] for sample in samples if abs(sample["worst"]) > LIMIT_MV],
        "resolution": samples[0]["resolution"],
    }


def markdown(corner, samples, failures, command, date, plot_name):
    figures = summary(samples)
    widths = figures["resolution"]
    if widths["offset_before_mv"] == widths["error_mv"]:
        resolution = f"{widths['error_mv']:g} mV"
    else:
        resolution = f"{widths['offset_before_mv']:g} mV before trim and {widths['error_mv']:g} mV after"
    lines = [
        "# Mismatch of slice 1 before and after trim",
        "",
        "Generated by tools/mc_report.py from the run folder of the mc bench. Do not edit by hand.",
        "",
        "The mc bench (tools/mc_bench.py) runs the real trim on slice 1 in a converter that holds that slice",
        "alone (benches/mc_adc.sp). dervish_logic runs its test-mode search in d_cosim, the word is read",
        "from SDO and driven back on TRIM_FUSE, and thresholds are bisected through the track-and-hold in",
        "mission mode, as the trim bench does. The offset is the threshold at mid-code (16) minus the ideal",
        "-150 mV, at 1.2 V and 27 C. The errors after trim are taken at 1.2 V 27 C and at the four ends of",
        "supply and temperature, with the code that the search found at 1.2 V and 27 C. The other six",
        "slices are left out, and their load on the hold nodes is an estimated 300 fF on each side, so",
        "kickback from their latches is not in these figures.",
        "",
        f"The bisection leaves each threshold in a bin of {resolution}, and every offset and error below is",
        "the edge of its bin farther from zero, so the true value lies up to one bin nearer zero.",
        "",
        f"Run: `{command}`, corner {corner} (tt, 1.2 V, 27 C), {len(samples) + len(failures)} fixed-seed samples,",
        f"finished {date}.",
        "",
        "## Results",
        "",
        f"| figure | value |",
        f"|---|---|",
        f"| samples that ran to the end | {len(samples)} of {len(samples) + len(failures)} |",
        f"| offset before trim, mean and sigma | {figures['offset_mean']:.2f} mV, {figures['offset_sigma']:.2f} mV |",
        f"| largest offset before trim | {away(figures['largest_offset'])} mV |",
        f"| codes chosen | {figures['codes'][0]} to {figures['codes'][1]} |",
        f"| worst threshold error after trim (limit {LIMIT_MV} mV) | {away(figures['worst_mv'])} mV, sample {figures['worst_sample']} |",
        f"| samples over the limit | {len(figures['over'])} |",
        "",
        f"![threshold error before and after trim]({plot_name})",
        "",
    ]
    if failures:
        lines += ["## Failed samples", ""]
        lines += [f"- {failure}" for failure in failures]
        lines += [""]
    lines += [
        "## Samples",
        "",
        "Errors are the measured threshold minus the ideal, in mV, at the far edge of their bins.",
        "",
        "| sample | offset before | code | " + " | ".join(POINT_TITLES[point] for point in POINTS) + " | worst |",
        "|---|---|---|" + "---|" * len(POINTS) + "---|",
    ]
    for sample in samples:
        cells = [str(sample["number"]), away(sample["offset"]), str(sample["code"])]
        cells += [away(sample["errors"][point]) for point in POINTS]
        cells.append(away(abs(sample["worst"])))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plot(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    before = [sample["offset"] for sample in samples]
    after = [sample["worst"] for sample in samples]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=80)
    span = max(max(abs(value) for value in before + after), LIMIT_MV) + 2.5
    bins = [-span + index * 2.5 for index in range(int(2 * span / 2.5) + 1)]
    axis.hist(before, bins=bins, alpha=0.6, label="before trim (mid-code)")
    axis.hist(after, bins=bins, alpha=0.6, label="after trim (worst point)")
    for limit in (-LIMIT_MV, LIMIT_MV):
        axis.axvline(limit, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("threshold error of slice 1 (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)

    try:
        corner, samples, failures = read_run(arguments.run_folder)
        if not samples:
            raise ReportError("no sample ran to the end:\n" + "\n".join(failures))
    except ReportError as error:
        print(f"mc report: {error}", file=sys.stderr)
        return 1

    finished = datetime.datetime.fromtimestamp(max(sample["time"] for sample in samples), datetime.timezone.utc)
    date = finished.strftime("%Y-%m-%d %H:%M UTC")
    plot(samples, arguments.plot)
    text = markdown(corner, samples, failures, arguments.command, date, Path(arguments.plot).name)
    Path(arguments.markdown).write_text(text)
    print(f"{len(samples)} samples, {len(failures)} failed; worst threshold error after trim "
          f"{away(summary(samples)['worst_mv'])} mV (far edge of its bin)")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
