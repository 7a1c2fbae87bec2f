"""Known-answer tests for the measurements in benches/track.sp and benches/startup.sp.

Each case keeps the bench's own .control block and replaces the circuit with sources whose
answer is known, so a factor of 2, a swapped edge or a swapped worst case shows up.
"""
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise SystemExit(f"{bench}: no .control block")
    return match.group(0)


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures


def edge(t_ns, low, high, rising):
    # 20 ps ramp, so the 50 % crossing is 10 ps after t_ns
    a, b = (low, high) if rising else (high, low)
    return f"{t_ns}n {a} {t_ns + 0.02:.3f}n {b}"


def pwl(start, edges):
    points = [f"0 {start}"] + edges
    return "PWL(" + " ".join(points) + ")"


def track_deck(slow=(3, "gp"), slow_c="265.26f", step="10m", lck_rises=True, eq_high=1.2, offsets=None):
    """Seven RC pairs at the gates, one gate slow; offsets (slice: volts) add to a slice's GP."""
    high = 1.2
    offsets = offsets or {}
    clk = pwl(0, [edge(15, 0, high, True), edge(17, 0, high, False)])
    cksb = pwl(0, [edge(15.10, 0, high, True)])
    cks = pwl(0, [edge(13.45, 0, high, True), edge(15.03, 0, high, False), edge(17.45, 0, high, True)])
    eq = pwl(0, [edge(13.50, 0, eq_high, True), edge(13.90, 0, eq_high, False)])
    # LCK rises after each pedestal sample (7, 11 and 15 ns)
    lck_edges = [edge(5.55, 0, high, False), edge(7.70, 0, high, True), edge(9.55, 0, high, False),
                 edge(11.70, 0, high, True), edge(13.55, 0, high, False)]
    lck_edges += [edge(15.70, 0, high, True)] if lck_rises else []
    lck = pwl(high, lck_edges)
    slices = []
    for number in range(1, 8):
        cp = slow_c if slow == (number, "gp") else "100f"
        cn = slow_c if slow == (number, "gn") else "100f"
        slices.append(f"XS{number} SRCP SRCN rcpair cp={cp} cn={cn} ofs={offsets.get(number, 0)}")
    slice_lines = "\n".join(slices)
    return f"""* synthetic track case
VTCK TCKV 0 4n
VSTP STEPV 0 10m
VDD VDDA 0 {high}
VCLK CLK 0 {clk}
VCKS CKS 0 {cks}
VCKSB CKSB 0 {cksb}
VEQ EQ 0 {eq}
VLCK LCK 0 {lck}
VHP HP 0 0.7
VHN HN 0 0.7
VSP SRCP 0 PWL(0 0.6 20n 0.6 20.02n {{0.6+{step}}})
VSN SRCN 0 PWL(0 0.8 20n 0.8 20.02n {{0.8+{step}}})
.subckt rcpair INP INN cp=100f cn=100f ofs=0
VO INO INP {{ofs}}
R1 INO GP 1k
C1 GP 0 {{cp}}
R2 INN GN 1k
C2 GN 0 {{cn}}
.ends
{slice_lines}
.tran 1p 23n
{control("track.sp")}.end
"""


def startup_deck(fast, slow, odd=None, supply="10k"):
    """Eight outputs for each ramp with the same current; odd = (ramp, output, current) sets one apart."""
    lines = []
    for ramp, current in (("F", fast), ("S", slow)):
        for output in range(8):
            if odd and odd[:2] == (ramp, output):
                current_here = odd[2]
            else:
                current_here = current
            lines.append(f"I{ramp}A{output} 0 {ramp}A{output} PWL({current_here})")
            lines.append(f"VA{ramp}{output} {ramp}A{output} 0 0")
    outputs = "\n".join(lines)
    return f"""* synthetic startup case
VF VDDF 0 PWL(0 0 10n 0 20n 1.2)
VS VDDS 0 PWL(0 0 10n 0 10.01u 1.2)
RF VDDF 0 {supply}
RS VDDS 0 10k
VTF TFAST 0 20n
VTS TSLOW 0 10.01u
{outputs}
.tran 1n 14.01u 0 10n
{control("startup.sp")}.end
"""


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def test_track_known_answer():
    code, figures = run(track_deck())
    assert code == 0, f"exit {code}"
    assert near(figures["bw_mhz_gp3"], 600.0, 0.03), figures
    assert near(figures["bw_mhz_gn3"], 1591.5, 0.03), figures
    assert near(figures["bw_mhz_0p6"], 600.0, 0.03), figures
    assert near(figures["bw_mhz_0p8"], 1591.5, 0.03), figures
    assert near(figures["bw_mhz"], 600.0, 0.03), figures
    assert abs(figures["pedestal_mv"]) < 0.05, figures
    expected = {"clkgen_open_ns": 0.10, "clkgen_close_ns": 0.45, "clkgen_hold_ns": 2.35,
                "clkgen_eq_margin_ns": 1.09, "clkgen_eq_width_ns": 0.46, "clkgen_lck_ns": 0.70,
                "clkgen_lck_fall_ns": 0.10}
    for name, value in expected.items():
        assert abs(figures[name] - value) < 0.003, (name, figures[name], value)


def test_track_worst_in_other_order():
    code, figures = run(track_deck(slow=(6, "gn")))
    assert code == 0, f"exit {code}"
    assert near(figures["bw_mhz"], 600.0, 0.03), figures
    assert near(figures["bw_mhz_0p8"], 600.0, 0.03), figures
    assert near(figures["bw_mhz_0p6"], 1591.5, 0.03), figures


def test_track_pedestal_known_answer():
    # slice 4 is the reference: slice 7 sits 2 mV above it and slice 1 1 mV
    code, figures = run(track_deck(offsets={4: 1e-3, 7: 3e-3, 1: 2e-3}))
    assert code == 0, f"exit {code}"
    assert abs(figures["pedestal_up_mv"] - 2.0) < 0.05, figures
    assert abs(figures["pedestal_down_mv"] - 1.0) < 0.05, figures
    assert abs(figures["pedestal_mv"] - 2.0) < 0.05, figures
    assert abs(figures["pedestal_zero_mv"] - 1.0) < 0.05, figures


def test_track_pedestal_worst_in_other_order():
    code, figures = run(track_deck(offsets={7: 1e-3, 1: -2.5e-3}))
    assert code == 0, f"exit {code}"
    assert abs(figures["pedestal_mv"] - 2.5) < 0.05, figures
    assert abs(figures["pedestal_up_mv"] - 1.0) < 0.05, figures


def test_track_eq_peak():
    code, figures = run(track_deck())
    assert abs(figures["clkgen_eq_peak_v"] - 1.2) < 0.003, figures


def test_track_runt_eq_fails():
    # 1.0 V still crosses half supply, so only the peak check can stop it
    code, figures = run(track_deck(eq_high=1.0))
    assert code != 0 and "clkgen_eq_width_ns" not in figures, (code, figures)


def test_track_falling_step_fails():
    code, figures = run(track_deck(step="-10m"))
    assert code != 0 and "bw_mhz" not in figures, (code, figures)


def test_track_small_step_fails():
    code, figures = run(track_deck(step="2.5m"))
    assert code != 0 and "bw_mhz" not in figures, (code, figures)


def test_track_missing_latch_clock_fails():
    code, figures = run(track_deck(lck_rises=False))
    assert code != 0 and "bw_mhz" not in figures, (code, figures)


# after the 20 ns ramp: 12 uA until 0.52 us, then 10 uA, so 0.50 us
LATE_FAST = "0 0 20n 0 30n 12u 0.52u 12u 0.5201u 10u"
# follows the slow supply and is final long before it ends, so 0
EARLY_SLOW = "0 0 10n 0 5u 10u"
EARLY_FAST = "0 0 10n 0 19n 10u"
# after the 10.01 us ramp: 9 uA until 10.31 us, then 10 uA, so 0.30 us
LATE_SLOW = "0 0 10n 0 5u 9u 10.31u 9u 10.3101u 10u"


def test_startup_known_answer():
    code, figures = run(startup_deck(LATE_FAST, EARLY_SLOW))
    assert code == 0, f"exit {code}"
    assert abs(figures["settle_us"] - 0.50) < 0.012, figures
    assert near(figures["ibias_min_ua"], 10.0, 0.01), figures
    assert near(figures["ibias_max_ua"], 10.0, 0.01), figures
    assert near(figures["idd_f_ua"], 120.0, 0.01), figures


def test_startup_worst_in_other_order():
    code, figures = run(startup_deck(EARLY_FAST, LATE_SLOW))
    assert code == 0, f"exit {code}"
    assert abs(figures["settle_us"] - 0.30) < 0.012, figures


def test_startup_worst_output_is_found():
    code, figures = run(startup_deck(EARLY_FAST, EARLY_SLOW, odd=("S", 6, LATE_SLOW)))
    assert code == 0, f"exit {code}"
    assert abs(figures["settle_us"] - 0.30) < 0.012, figures
    assert near(figures["ibias_min_ua"], 10.0, 0.01), figures


# a bias that never works reads as never settled: the whole run after the fast ramp, 13.99 us
NEVER_US = 13.99


def test_startup_dead_bias_fails():
    code, figures = run(startup_deck("0 0 1u 0", EARLY_SLOW))
    assert abs(figures["settle_us"] - NEVER_US) < 0.012, (code, figures)
    assert figures["ibias_min_ua"] == 0, figures


def test_startup_reversed_current_fails():
    code, figures = run(startup_deck("0 0 20n 0 25n -10u", "0 0 10n 0 5u -10u"))
    assert abs(figures["settle_us"] - NEVER_US) < 0.012, (code, figures)


def test_startup_stuck_high_output_fails():
    code, figures = run(startup_deck(EARLY_FAST, EARLY_SLOW, odd=("F", 3, "0 0 10n 0 19n 80u")))
    assert abs(figures["settle_us"] - NEVER_US) < 0.012, (code, figures)
    assert near(figures["ibias_max_ua"], 80.0, 0.01), figures


def test_startup_stuck_supply_fails():
    # 1.2 V into 1.2 kohm is 1 mA, far above the 56 to 140 uA band
    code, figures = run(startup_deck(EARLY_FAST, EARLY_SLOW, supply="1.2k"))
    assert abs(figures["settle_us"] - NEVER_US) < 0.012, (code, figures)
