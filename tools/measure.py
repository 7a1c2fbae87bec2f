"""Waveform measurements for the dervish-trim benches."""

import math
import os

import numpy as np

N_SLICES = 7
LSB = 0.05


# input checks
def finite_array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains non-finite values")
    return array


def finite_scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def waveform(t, y):
    t = finite_array(t, "time", minimum=2)
    y = finite_array(y, "waveform", minimum=2)
    if t.size != y.size:
        raise ValueError(f"time has {t.size} points but waveform has {y.size}")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not increasing")
    return t, y


def integer_array(values, name, low, high):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list, got shape {array.shape}")
    if np.issubdtype(array.dtype, np.floating) and np.all(np.isfinite(array)) \
            and np.all(array == np.round(array)):
        array = array.astype(np.int64)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{name} must hold integers")
    array = array.astype(np.int64)
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} out of range {low}..{high}")
    return array


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_word(word, n_slices=N_SLICES):
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise ValueError(f"word must be an integer, got {word!r}")
    if not 0 <= word < (1 << n_slices):
        raise ValueError(f"word {word} out of range for {n_slices} bits")
    return int(word)


# ngspice wrdata files
def read_wrdata(path, required=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if isinstance(required, str):
        raise ValueError("required must be a list of names")
    if not os.path.isfile(path):
        raise ValueError(f"no wrdata file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0]
    if any(is_number(name) for name in names):
        raise ValueError(f"{path} has no header line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name: {names}")
    if len(lines) < 2:
        raise ValueError(f"{path} has a header but no rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(names):
            raise ValueError(
                f"{path} row {number} has {len(fields)} fields for {len(names)} names "
                "(complex data or a missing wr_singlescale)"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} row {number} has a non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains non-finite values")

    columns = {name: data[:, index].copy() for index, name in enumerate(names)}
    missing = [name for name in (required or []) if name not in columns]
    if missing:
        raise ValueError(f"{path} lacks {missing} (has {names})")
    return columns


# sampling
def sample(t, y, times):
    t, y = waveform(t, y)
    scalar = np.ndim(times) == 0
    instants = finite_array(np.atleast_1d(times), "times")
    outside = instants[(instants < t[0]) | (instants > t[-1])]
    if outside.size:
        raise ValueError(f"instant {outside[0]:.6g} lies outside {t[0]:.6g}..{t[-1]:.6g}")
    values = np.interp(instants, t, y)
    return float(values[0]) if scalar else values


def words(t, d_waves, times, vth, n_slices=N_SLICES):
    """Thermometer words sampled at the given instants, bit k-1 from D[k-1]."""
    if len(d_waves) != n_slices:
        raise ValueError(f"expected {n_slices} waveforms, got {len(d_waves)}")
    vth = finite_scalar(vth, "vth")
    if vth <= 0:
        raise ValueError(f"vth must be positive, got {vth}")
    instants = finite_array(np.atleast_1d(times), "times")

    # the supply is taken as 2*vth, and 30..70 percent of it is a failed decision
    low, high = 0.6 * vth, 1.4 * vth
    result = np.zeros(instants.size, dtype=np.int64)
    for bit, wave in enumerate(d_waves):
        levels = sample(t, wave, instants)
        undecided = np.flatnonzero((levels > low) & (levels < high))
        if undecided.size:
            index = undecided[0]
            raise ValueError(
                f"D{bit} is undecided at t={instants[index]:.6g} s "
                f"({levels[index]:.4g} V against vth {vth:.4g} V)"
            )
        result |= (levels > vth).astype(np.int64) << bit
    return result


# thermometer codes
def is_thermometer(word, n_slices=N_SLICES):
    word = check_word(word, n_slices)
    return word & (word + 1) == 0


def bubbles(word_list, n_slices=N_SLICES):
    word_list = list(word_list)
    if not word_list:
        raise ValueError("no words")
    return sum(not is_thermometer(word, n_slices) for word in word_list)


def code(word, n_slices=N_SLICES):
    return bin(check_word(word, n_slices)).count("1")


def missing_codes(word_list, n_codes=N_SLICES + 1):
    word_list = list(word_list)
    if not word_list:
        raise ValueError("no words")
    if n_codes < 2:
        raise ValueError(f"n_codes must be at least 2, got {n_codes}")
    seen = {code(word, n_codes - 1) for word in word_list}
    return n_codes - len(seen)


def ideal_codes(vdiff, lsb=LSB, n_slices=N_SLICES):
    """Codes of an ideal quantizer with thresholds (k-4)*lsb, k=1..7.

    An input beyond one full scale either way is taken as a units slip and raises.
    """
    lsb = finite_scalar(lsb, "lsb")
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, got {lsb}")
    vdiff = finite_array(np.atleast_1d(vdiff), "vdiff")
    full_scale = (n_slices + 1) * lsb
    if np.any(np.abs(vdiff) > full_scale):
        raise ValueError(f"vdiff beyond +-{full_scale:g} V, check units")
    middle = (n_slices + 1) // 2
    thresholds = (np.arange(1, n_slices + 1) - middle) * lsb
    return np.sum(vdiff[:, None] > thresholds[None, :], axis=1).astype(np.int64)


def max_code_error(codes, ideal, n_codes=N_SLICES + 1):
    codes = integer_array(codes, "codes", 0, n_codes - 1)
    ideal = integer_array(ideal, "ideal", 0, n_codes - 1)
    if codes.size != ideal.size:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    return int(np.max(np.abs(codes - ideal)))


# threshold search
def decision(value, name="decide"):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must return a bool, got {value!r}")
    return bool(value)


def bisect(decide, lo, hi, steps, check_bracket=False):
    """Input at which decide() turns from False (below) to True (above)."""
    lo = finite_scalar(lo, "lo")
    hi = finite_scalar(hi, "hi")
    if not lo < hi:
        raise ValueError(f"lo {lo} must be below hi {hi}")
    if not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"steps must be a positive integer, got {steps!r}")

    if check_bracket:
        if decision(decide(lo)):
            raise ValueError(f"decision already True at lo={lo}")
        if not decision(decide(hi)):
            raise ValueError(f"decision still False at hi={hi}")

    for _ in range(steps):
        middle = 0.5 * (lo + hi)
        if decision(decide(middle)):
            hi = middle
        else:
            lo = middle
    return 0.5 * (lo + hi)


def bisect_many(decide_vector, lo, hi, steps, count=None, check_bracket=False):
    """bisect() on N thresholds at once; decide_vector maps N inputs to N bools."""
    sizes = {np.size(bound) for bound in (lo, hi) if np.ndim(bound) > 0}
    if count is not None:
        sizes.add(int(count))
    if len(sizes) != 1:
        raise ValueError(f"cannot tell the number of thresholds from {sizes or 'scalars'}")
    size = sizes.pop()
    lo = finite_array(np.broadcast_to(np.asarray(lo, dtype=float), (size,)), "lo").copy()
    hi = finite_array(np.broadcast_to(np.asarray(hi, dtype=float), (size,)), "hi").copy()
    if np.any(lo >= hi):
        raise ValueError("every lo must be below its hi")
    if not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"steps must be a positive integer, got {steps!r}")

    def ask(levels):
        answers = list(decide_vector([float(level) for level in levels]))
        if len(answers) != size:
            raise ValueError(f"decide_vector returned {len(answers)} answers for {size} inputs")
        return np.array([decision(answer, "decide_vector") for answer in answers])

    if check_bracket:
        high_at_lo = np.flatnonzero(ask(lo))
        if high_at_lo.size:
            raise ValueError(f"decision already True at lo for thresholds {high_at_lo.tolist()}")
        low_at_hi = np.flatnonzero(~ask(hi))
        if low_at_hi.size:
            raise ValueError(f"decision still False at hi for thresholds {low_at_hi.tolist()}")

    for _ in range(steps):
        middle = 0.5 * (lo + hi)
        above = ask(middle)
        hi = np.where(above, middle, hi)
        lo = np.where(above, lo, middle)
    return 0.5 * (lo + hi)


# step response
def window(t, y, t0, t1):
    t, y = waveform(t, y)
    t0 = finite_scalar(t0, "t0")
    t1 = finite_scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g}..{t1:.6g} is not inside {t[0]:.6g}..{t[-1]:.6g}")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three samples in the window")
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def first_crossing(times, values, level, start=0):
    """Interpolated instant where values first reach level at or after index start."""
    reached = np.flatnonzero(values[start:] >= level)
    if not reached.size:
        return None, None
    index = start + reached[0]
    if index == 0:
        return times[0], 0
    t_a, t_b = times[index - 1], times[index]
    y_a, y_b = values[index - 1], values[index]
    return t_a + (level - y_a) * (t_b - t_a) / (y_b - y_a), index


def rise_time(t, y, t0, t1):
    """10 to 90 percent time of the step between the window's start and end levels."""
    times, values = window(t, y, t0, t1)
    start, end = values[0], values[-1]
    swing = end - start
    span = np.ptp(values)
    # a window with no step, or one dominated by a pulse or noise, has no rise time
    if span == 0 or abs(swing) < 0.5 * span:
        raise ValueError(f"no step in window {t0:.6g}..{t1:.6g}")

    normalised = (values - start) / swing
    t90, index90 = first_crossing(times, normalised, 0.9)
    # the 10 percent crossing is the last one before the 90 percent level is reached
    below = np.flatnonzero(normalised[:index90] < 0.1)
    t10, _ = first_crossing(times, normalised, 0.1, start=below[-1])
    rise = t90 - t10
    if not rise > 0:
        raise ValueError(f"rise time {rise:.3g} s is not positive")
    return rise


def bandwidth_from_step(t, y, t0, t1):
    """Single-pole bandwidth in Hz from the 10 to 90 percent rise time."""
    return math.log(9.0) / (2.0 * math.pi * rise_time(t, y, t0, t1))


def settling_time(t, y, t_start, tol=0.05):
    """Time after t_start from which y stays within tol of the step to its final value.

    The final value is the mean of the last 2 percent of the record, and the
    band is tol times the step from y(t_start) to that value.
    """
    t, y = waveform(t, y)
    t_start = finite_scalar(t_start, "t_start")
    tol = finite_scalar(tol, "tol")
    if not 0 < tol < 1:
        raise ValueError(f"tol must lie between 0 and 1, got {tol}")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start:.6g} outside {t[0]:.6g}..{t[-1]:.6g}")

    tail = t >= t[-1] - 0.02 * (t[-1] - t[0])
    final = float(np.mean(y[tail]))
    initial = float(np.interp(t_start, t, y))
    step = final - initial
    if step == 0:
        raise ValueError("no step after t_start")
    band = tol * abs(step)

    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    error = np.abs(np.concatenate(([initial], y[after])) - final)
    outside = np.flatnonzero(error > band)
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError("waveform never settles inside the band")

    # edge of the band between the last sample outside it and the next one
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    duration = settled - t_start
    if t[-1] - settled < 0.1 * duration:
        raise ValueError(
            f"record ends {t[-1] - settled:.3g} s after settling, "
            f"less than 10 percent of {duration:.3g} s"
        )
    return duration
