#!/usr/bin/env python3
"""SNDR of the fitted model against input frequency at 250 and 500 MS/s, as a table and a plot."""
import argparse
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
import model_bench  # noqa: E402
import spectrum  # noqa: E402

RATES = {250e6: [5e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 124e6],
         500e6: [10e6, 50e6, 100e6, 150e6, 200e6, 240e6, 248e6]}


def read_codes(path):
    words = Path(path).read_text().split()
    if len(words) != model_bench.SLICES or not all(word.isdigit() and int(word) < 32 for word in words):
        raise ValueError(f"{path} does not hold seven codes of 0 to 31")
    return [int(word) for word in words]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("codes", help="the transistor run's trim codes, slice 1 first")
    parser.add_argument("--folder", required=True, help="working folder for the records")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=model_bench.RECORD_SAMPLES)
    parser.add_argument("--run", required=True, help="the command that made the parameters, for the record")
    parser.add_argument("--markdown")
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code_list = read_codes(arguments.codes)
    rows = []
    for rate, targets in RATES.items():
        for target in targets:
            frequency = spectrum.coherent_frequency(arguments.samples, rate, target)
            _, model_db, ideal_db, misses = model_bench.sndr_pair(
                folder, Path(arguments.params).resolve(), code_list, arguments.seed, rate, frequency, arguments.samples)
            rows.append((rate, frequency, model_db, ideal_db, misses))
            print(f"{rate / 1e6:.0f} MS/s  {frequency / 1e6:8.3f} MHz  model {model_db:6.2f} dB  ideal {ideal_db:6.2f} dB"
                  f"  lost decisions {misses}", flush=True)

    if arguments.markdown:
        lines = [
            "# SNDR of the model against input frequency",
            "",
            f"Made by `python3 tools/sndr_sweep.py` from the parameters of `{arguments.run}`, with the",
            f"transistor run's trim codes {' '.join(map(str, code_list))}, a -1 dBFS tone, "
            f"{arguments.samples} coherent samples and noise seed {arguments.seed}. The ideal column is",
            "the ideal 3-bit quantizer on the same input.",
            "",
            "| rate | tone | model SNDR | ideal SNDR | lost decisions |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {rate / 1e6:.0f} MS/s | {frequency / 1e6:.3f} MHz | {model_db:.2f} dB | {ideal_db:.2f} dB | {misses} |"
                  for rate, frequency, model_db, ideal_db, misses in rows]
        Path(arguments.markdown).write_text("\n".join(lines) + "\n")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
        for rate, style in zip(RATES, ("o-", "s-")):
            chosen = [row for row in rows if row[0] == rate]
            axes.plot([row[1] / 1e6 for row in chosen], [row[2] for row in chosen], style,
                      label=f"model, {rate / 1e6:.0f} MS/s")
            axes.plot([row[1] / 1e6 for row in chosen], [row[3] for row in chosen], ":", color="grey")
        axes.axhline(16, color="red", linewidth=0.8, label="16 dB limit")
        axes.set_xlabel("input frequency (MHz)")
        axes.set_ylabel("SNDR (dB)")
        axes.set_ylim(10, 22)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="lower left")
        axes.set_title(f"-1 dBFS, dotted: ideal 3-bit; {arguments.run}", fontsize=7)
        figure.tight_layout()
        figure.savefig(arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
