import numpy as np
import pytest

import codes
import measure

PERIOD = 4e-9
VDD = 1.2


def square(t, first_edge=2e-9, period=PERIOD, edge=50e-12):
    """Clock with straight 50 ps edges whose mid level falls exactly on the edge times."""
    phase = np.mod(t - first_edge + period / 4, period) - period / 4
    rising = np.clip(0.5 + phase / edge, 0, 1)
    falling = np.clip(0.5 - (phase - period / 2) / edge, 0, 1)
    return VDD * np.minimum(rising, falling)


def converter(vdiff_of_t, samples=40, stuck=None):
    """Waveforms of an ideal converter: D holds the decision of the last sampling edge."""
    t = np.linspace(0, 2e-9 + samples * PERIOD, 400 * samples + 1)
    clock = square(t)
    edges = 2e-9 + PERIOD * np.arange(samples)
    held = np.array([vdiff_of_t(edges[max(0, np.searchsorted(edges, x, side="right") - 1)]) for x in t])
    data = {"time": t, "v(clk)": clock, "v(vinps)": 0.7 + vdiff_of_t(t) / 2, "v(vinns)": 0.7 - vdiff_of_t(t) / 2}
    for k in range(7):
        decision = held > (k - 3) * 0.05
        if stuck is not None and stuck[0] == k:
            decision = np.full_like(decision, stuck[1])
        data[f"v(d{k})"] = np.where(decision, VDD, 0.0)
    return data


def ramp(t):
    return -0.22 + 0.44 * np.clip((t - 2e-9) / (40 * PERIOD), 0, 1)


def sine(t):
    return 0.178 * np.sin(2 * np.pi * 31 / 64 * 250e6 * (t - 2e-9) + 0.3)


def test_edges_known_times():
    t = np.linspace(0, 20e-9, 2001)
    edges = codes.rising_edges(t, square(t))
    assert edges == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], abs=2e-11)


def test_edges_of_a_flat_clock_fail():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        codes.rising_edges(t, np.full_like(t, 0.6))


def test_ideal_ramp_has_every_code_and_no_bubble():
    result, words = codes.figures("ramp", converter(ramp), skip=0)
    assert result == {"bubbles": 0, "missing_codes": 0}
    assert words[0] == 0 and words[-1] == 0b1111111


def test_stuck_slice_misses_codes_and_makes_bubbles():
    result, _ = codes.figures("ramp", converter(ramp, stuck=(3, False)), skip=0)
    # a slice stuck low takes one from every code above it, so only code 7 goes missing
    assert result["missing_codes"] == 1
    assert result["bubbles"] > 0


def test_sine_code_error_zero_when_ideal():
    result, _ = codes.figures("sine", converter(sine), skip=0)
    assert result["max_code_error_lsb"] == 0


def test_sine_with_swapped_inputs_errs_by_several_codes():
    data = converter(sine)
    data["v(vinps)"], data["v(vinns)"] = data["v(vinns)"], data["v(vinps)"]
    result, _ = codes.figures("sine", data, skip=0)
    assert result["max_code_error_lsb"] >= 5


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        codes.figures("square", converter(ramp), skip=0)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, codes.SIGNALS)


def serial(bits, done_edge=5):
    t = np.linspace(0, 2e-9 + (done_edge + len(bits) + 3) * PERIOD, 20 * (done_edge + len(bits) + 4))
    clock = square(t)
    launch = 2e-9 + PERIOD * done_edge + 60e-12
    done = np.where(t > launch, VDD, 0.0)
    sdo = np.zeros_like(t)
    for index, bit in enumerate(bits):
        inside = (t > launch + index * PERIOD) & (t <= launch + (index + 1) * PERIOD)
        sdo[inside] = bit * VDD
    return t, clock, done, sdo


def test_serial_word_reads_bits_in_order():
    bits = [1, 0, 0, 1, 1] + [0] * 29 + [1]
    assert codes.serial_word(*serial(bits)) == bits


def test_serial_word_of_reversed_bits_differs():
    bits = [1, 1, 0, 0, 0] + [0] * 30
    assert codes.serial_word(*serial(bits[::-1])) == bits[::-1]
    assert codes.serial_word(*serial(bits[::-1])) != bits


def test_serial_word_without_done_fails():
    t, clock, done, sdo = serial([0] * 35)
    with pytest.raises(ValueError):
        codes.serial_word(t, clock, np.zeros_like(done), sdo)


def test_serial_word_cut_short_fails():
    t, clock, done, sdo = serial([0] * 35)
    keep = t < t[-1] / 2
    with pytest.raises(ValueError):
        codes.serial_word(t[keep], clock[keep], done[keep], sdo[keep])


def test_serial_word_at_half_level_fails():
    t, clock, done, sdo = serial([0] * 35)
    with pytest.raises(ValueError):
        codes.serial_word(t, clock, done, np.full_like(sdo, VDD / 2))


def test_slice_codes_lsb_first():
    bits = [1, 0, 0, 0, 0] + [0, 0, 0, 0, 1] + [1, 1, 1, 1, 1] + [0] * 20
    assert codes.slice_codes(bits) == [1, 16, 31, 0, 0, 0, 0]


def test_slice_codes_wrong_length_fails():
    with pytest.raises(ValueError):
        codes.slice_codes([0] * 34)


CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_ideal_beside_codes_of_an_ideal_converter(capsys):
    # ramp_codes.txt: an ideal converter through every code, 0 to 7
    codes.main(["ramp", "--file", str(CASES / "ramp_codes.txt")])
    out = capsys.readouterr().out.splitlines()
    assert "codes 0 1 2 3 4 5 6 7" in out
    assert "ideal 0 1 2 3 4 5 6 7" in out
    assert "codes differing from ideal: 0 of 8" in out


def test_stuck_slice_differs_on_every_code_above_it():
    data = converter(ramp, stuck=(3, False))
    source, words = codes.conversions(data, skip=0)
    ideal, differing = codes.against_ideal(source, words)
    # slice 4 sits at 0 V, so exactly the samples above 0 V lose a code
    assert differing == int(np.count_nonzero(source > 0))
    assert 10 < differing < len(words) - 10
    assert list(ideal) == list(measure.ideal_codes(source))


def test_swapped_inputs_differ_from_ideal():
    data = converter(ramp)
    data["v(vinps)"], data["v(vinns)"] = data["v(vinns)"], data["v(vinps)"]
    source, words = codes.conversions(data, skip=0)
    _, differing = codes.against_ideal(source, words)
    # every sample differs, except one that lies exactly on a threshold (the ramp passes 0 V)
    on_threshold = np.isclose(source[:, None], 0.05 * np.arange(-3, 4)[None, :], atol=1e-9).any(axis=1)
    assert differing == len(words) - int(np.count_nonzero(on_threshold))
    assert differing > 30


def test_ideal_against_fewer_words_fails():
    with pytest.raises(ValueError):
        codes.against_ideal(np.array([0.0, 0.1]), [0b0001111])


@pytest.mark.parametrize("case", ["ramp_codes_garbled.txt", "ramp_codes_no_d6.txt", "absent.txt"])
def test_ramp_report_of_bad_file_fails(case):
    with pytest.raises(ValueError):
        codes.main(["ramp", "--file", str(CASES / case)])
