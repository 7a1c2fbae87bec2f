#!/usr/bin/env python3
"""Test-mode timing figure for the datasheet, from an Icarus run of rtl/dervish_logic.sv."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 tools/testmode_wave.py"
LINE = re.compile(r"^edge (-?\d+) test ([01]) sync ([01]) done ([01]) sdo ([01]) d ([01]{7}) trim((?: \d+){7})$")
MAX_BYTES = 60_000


def simulate(build):
    build.mkdir(parents=True, exist_ok=True)
    vvp = build / "testmode_wave.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "testmode_wave_tb", "-o", str(vvp),
                    str(ROOT / "rtl/dervish_logic.sv"), str(ROOT / "tools/testmode_wave_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    (build / "testmode_wave.log").write_text(result.stdout)
    return result.stdout


def parse(text):
    rows, offsets, word = [], {}, None
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            edge, test, sync, done, sdo, d, trim = match.groups()
            rows.append({"edge": int(edge), "test": int(test), "sync": int(sync), "done": int(done),
                         "sdo": int(sdo), "d": [int(bit) for bit in reversed(d)],
                         "trim": [int(code) for code in trim.split()]})
        elif line.startswith("offset "):
            _, slice_number, value = line.split()
            offsets[int(slice_number)] = float(value)
        elif line.startswith("word "):
            word = int(line.split()[1], 16)
    if len(rows) < 90 or len(offsets) != 7 or word is None:
        sys.exit("testmode_wave: the trace is incomplete")
    return rows, offsets, word


def check(rows, word):
    """The figure is only drawn if the run keeps the edges of the logic's header."""
    by_edge = {row["edge"]: row for row in rows}
    done_rise = min(row["edge"] for row in rows if row["done"])
    if done_rise != 52:
        sys.exit(f"testmode_wave: DONE rises after edge {done_rise}, not 52")
    final = by_edge[52]["trim"]
    expected = sum(code << (5 * slice) for slice, code in enumerate(final))
    # bit i is read at edge 53 + i, so it is the value shown after edge 52 + i
    read = sum(by_edge[52 + bit]["sdo"] << bit for bit in range(35))
    if not word == read == expected:
        sys.exit(f"testmode_wave: SDO word {read:09x}, captured {word:09x}, TRIM {expected:09x}")
    return final


def plot(rows, offsets, final, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = [row["edge"] for row in rows]
    lanes = [("TEST", "test"), ("TEST synchronised", "sync"), ("D[0], slice 1", None),
             ("DONE", "done"), ("SDO", "sdo")]
    figure, (codes_axis, logic_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(10, 4.6), dpi=90, gridspec_kw={"height_ratios": [1.3, 1]})

    for slice in range(7):
        codes_axis.step(edges, [row["trim"][slice] for row in rows], where="post", linewidth=1.2,
                        label=f"slice {slice + 1}: {offsets[slice + 1]:+.0f} mV, code {final[slice]}")
    codes_axis.set_ylabel("TRIM code")
    codes_axis.set_ylim(-1, 32)
    codes_axis.set_yticks([0, 8, 16, 24, 31])
    codes_axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)

    for lane, (name, key) in enumerate(lanes):
        base = (len(lanes) - 1 - lane) * 1.5
        values = [row["d"][0] if key is None else row[key] for row in rows]
        logic_axis.step(edges, [base + 0.9 * value for value in values], where="post",
                        color="black", linewidth=1.0)
    logic_axis.set_yticks([(len(lanes) - 1 - lane) * 1.5 + 0.45 for lane in range(len(lanes))])
    logic_axis.set_yticklabels([name for name, _ in lanes], fontsize=8)
    logic_axis.set_ylim(-0.3, len(lanes) * 1.5 - 0.4)
    logic_axis.set_xlabel("CLK rising edge (edge 0 is the first to sample TEST high); "
                          "values shown after each edge")

    marks = {0: "0", 2: "2", 12: "12", 22: "22", 32: "32", 42: "42", 52: "52", 87: "87", 90: "90"}
    for axis in (codes_axis, logic_axis):
        for edge in marks:
            axis.axvline(edge, color="#bbbbbb", linewidth=0.7, linestyle=":")
    logic_axis.set_xticks(list(marks))
    logic_axis.set_xlim(edges[0], edges[-1])
    for step in range(5):
        codes_axis.text(2 + 10 * step + 5, 29.5, f"bit {4 - step}", ha="center", fontsize=7)
    codes_axis.text(70, 29.5, "SDO bits 0 to 34, read at edges 53 to 87", ha="center", fontsize=7)

    figure.suptitle(f"Test-mode timing at 250 MHz, run: {COMMAND} (Icarus, rtl/dervish_logic.sv)\n"
                    "slice model: fixed offsets, 2.04 mV per DAC unit; TEST falls after edge 88",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    from PIL import Image
    Image.open(png).convert("RGB").quantize(colors=48).save(png, optimize=True)
    if png.stat().st_size > MAX_BYTES:
        sys.exit(f"testmode_wave: {png} is over {MAX_BYTES} bytes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "testmode_wave"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "testmode_timing.png"))
    args = parser.parse_args()

    rows, offsets, word = parse(simulate(Path(args.build)))
    final = check(rows, word)
    plot(rows, offsets, final, Path(args.png))
    print("codes " + " ".join(str(code) for code in final) + f", word 0x{word:09x}")


if __name__ == "__main__":
    main()
