#!/usr/bin/env python3
"""Output code against the input difference of a ramp bench's codes.txt, over the ideal transfer."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import measure  # noqa: E402


def ramp_points(path, skip=codes.WARMUP_EDGES):
    """Input difference (V) at each sampling edge and the code of that sample."""
    data = measure.read_wrdata(path, codes.SIGNALS)
    source, words = codes.conversions(data, skip)
    return source, np.array([measure.code(int(word)) for word in words])


def plot(source, code_list, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # a dense grid draws the ideal staircase with near-vertical risers
    grid = np.linspace(source.min(), source.max(), 2001)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(grid * 1e3, measure.ideal_codes(grid), color="grey", linewidth=0.8,
              label="ideal, thresholds (k - 4) x 50 mV")
    axes.plot(source * 1e3, code_list, "o", markersize=3, label="converter")
    axes.set_xlabel("source difference vinps - vinns at the sampling edge (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(measure.N_SLICES + 1))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Code against a ramp, {len(code_list)} samples\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes_file", help="codes.txt of a ramp bench run")
    parser.add_argument("run", help="the command that made the run, for the title")
    parser.add_argument("png")
    parser.add_argument("--skip", type=int, default=codes.WARMUP_EDGES, help="warm-up clock edges left out")
    arguments = parser.parse_args(argv)

    try:
        source, code_list = ramp_points(arguments.codes_file, arguments.skip)
        plot(source, code_list, arguments.run, arguments.png)
    except (ValueError, OSError) as error:
        sys.exit(f"plot_ramp: {error}")
    off = np.count_nonzero(code_list != measure.ideal_codes(source))
    print(f"{len(code_list)} samples, {off} off the ideal code, {arguments.png}")


if __name__ == "__main__":
    main()
