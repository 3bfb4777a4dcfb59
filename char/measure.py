"""Waveform measurements."""

from .corners import CharError


def crossing(time, wave, level, rising, start, label):
    """First time after start that wave crosses level in the given sense."""
    for index in range(1, len(time)):
        if time[index - 1] < start:
            continue
        before, after = wave[index - 1], wave[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    sense = "rising" if rising else "falling"
    raise CharError(f"{label}: never crosses {level:.4g} V {sense} after {start * 1e9:.4g} ns")


def value_at(time, wave, at, label):
    """Wave at a time, interpolated."""
    if time and time[-1] < at <= time[-1] + 1e-13:
        return wave[-1]
    if not time or at < time[0] or at > time[-1]:
        raise CharError(f"{label}: no value at {at * 1e9:.4g} ns")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (at - time[index - 1]) / span
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    return wave[-1]


def edge(time, stimulus, response, vdd, in_rising, out_rising, start, label):
    """50 percent delay and 20/80 slew of one output edge."""
    t_in = crossing(time, stimulus, 0.5 * vdd, in_rising, start, f"{label} input")
    t_mid = crossing(time, response, 0.5 * vdd, out_rising, start, f"{label} output")
    low = crossing(time, response, 0.2 * vdd if out_rising else 0.8 * vdd, out_rising, start,
                   f"{label} output")
    high = crossing(time, response, 0.8 * vdd if out_rising else 0.2 * vdd, out_rising, low,
                    f"{label} output")
    return t_mid - t_in, high - low


def integral(time, wave, start, stop):
    """Trapezoid integral of wave from start to stop."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= stop:
            continue
        low, high = max(left, start), min(right, stop)
        span = right - left
        if span <= 0:
            continue
        slope = (wave[index] - wave[index - 1]) / span
        first = wave[index - 1] + slope * (low - left)
        last = wave[index - 1] + slope * (high - left)
        total += 0.5 * (first + last) * (high - low)
    return total


def settled(time, wave, target, vdd, at, label):
    """Fail unless wave sits within 2 percent of its rail at a time."""
    value = value_at(time, wave, at, label)
    if abs(value - target) > 0.02 * vdd:
        raise CharError(f"{label}: output at {value:.3f} V, not settled to {target:.2f} V "
                        f"by {at * 1e9:.4g} ns")
    return value


def worst(candidates, key):
    """The candidate with the largest key; the first one wins a tie."""
    if not candidates:
        raise CharError("no candidate to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if key(candidate) > key(best):
            best = candidate
    return best
