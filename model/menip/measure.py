# ==============================================================================
# measure.py        Lane waveform measurements: words, symbols, eyes, energy
# ==============================================================================

import numpy as np

from . import ppd, wrdata


class MeasureError(ValueError):
    """A waveform or record that cannot be measured."""


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file by vector name, with 'time'."""
    return wrdata.read_table(path, names, error=MeasureError)


# ------------------------------------------------------------------------------
# Edges and words
# ------------------------------------------------------------------------------

def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    signal = np.asarray(signal)
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    """Values of signal at the given times."""
    at = np.asarray(at)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sampling time outside the waveform")
    return np.interp(at, time, signal)


def sample_words(time, clock, bits, threshold, delay, after=0.0):
    """Sample a word of bit signals at delay after each rising clock edge past after.

    Returns an array (edges, bits) of 0 and 1. A sample within 10% of the swing
    around the threshold is no decision and raises.
    """
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges >= after) & (edges + delay <= time[-1])]
    if edges.size == 0:
        raise MeasureError("no clock edge to sample on")
    values = np.array([sample(time, signal, edges + delay) for signal in bits]).T
    if np.any(np.abs(values - threshold) < 0.1 * threshold):
        raise MeasureError("a sampled bit sits at the threshold")
    return (values > threshold).astype(np.int8)


def decode_words(high_words, low_words):
    """Pair symbols, one a UI, from words of H decisions and L slicer outputs.

    The L slicer's output is 1 below the L threshold. A UI with H at 1 and the
    pair below L decodes to None.
    """
    high_words = np.asarray(high_words)
    low_words = np.asarray(low_words)
    if high_words.shape != low_words.shape:
        raise MeasureError("H and L words differ in shape")
    return [ppd.symbol_from_decisions(int(h), int(l))
            for h, l in zip(high_words.ravel(), low_words.ravel())]


# ------------------------------------------------------------------------------
# Symbol comparison
# ------------------------------------------------------------------------------

def compare(sent, received, max_lag, minimum):
    """Errors of received against sent at the lag that fits best.

    received[k] is taken as sent[k + lag] for lag in 0..max_lag. Returns
    (compared, errors, lag). A received None is an error. The best lag must
    leave at least minimum symbols compared and fit clearly better than the
    next best, or the comparison fails.
    """
    sent = list(sent)
    received = list(received)
    if not sent or not received:
        raise MeasureError("nothing to compare")
    results = []
    for lag in range(max_lag + 1):
        count = min(len(received), len(sent) - lag)
        if count < minimum:
            continue
        errors = sum(1 for k in range(count) if received[k] != sent[k + lag])
        results.append((errors / count, errors, count, lag))
    if not results:
        raise MeasureError("too few symbols at every lag")
    results.sort()
    rate, errors, count, lag = results[0]
    if len(results) > 1 and results[1][0] - rate < 0.25:
        raise MeasureError("no lag fits clearly: the link carries no data")
    return count, errors, lag


def compare_link(sent, received, max_lag, minimum):
    """compare(), except that a link that fits no lag counts every received symbol wrong.

    Returns (compared, errors, lag) with lag -1 and nothing compared when no lag fits.
    """
    try:
        return compare(sent, received, max_lag, minimum)
    except MeasureError:
        if not received:
            raise
        return 0, len(received), -1


def compared_window(record, received, lag, count=None):
    """The sent and received symbols of the compared window, as two lists.

    record is a lane run's sent record, with 'symbols' and 'compared', the count
    to compare. The window opens at the first symbol received, which is
    sent[lag], so it moves along the sent record with the lag and holds the same
    count at every corner. count, when given, replaces the record's. A window
    that runs past either record fails, as does a record without the two keys.
    """
    if not isinstance(record, dict):
        raise MeasureError("the sent record is not a mapping")
    symbols = record.get("symbols")
    count = record.get("compared") if count is None else count
    if not isinstance(symbols, list) or not all(value in (-1, 0, 1) for value in symbols):
        raise MeasureError("the sent record holds no list of symbols")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasureError(f"the sent record's compared count is {count!r}")
    if isinstance(lag, bool) or not isinstance(lag, int) or lag < 0:
        raise MeasureError(f"no lag to place the window at ({lag!r})")
    if lag + count > len(symbols):
        raise MeasureError(f"a lag of {lag} UI puts the window past the {len(symbols)} symbols sent")
    if count > len(received):
        raise MeasureError(f"{len(received)} symbols received, fewer than the {count} to compare")
    return symbols[lag:lag + count], list(received[:count])


# ------------------------------------------------------------------------------
# Sub-eyes
# ------------------------------------------------------------------------------

def _folded(time, signal, start, ui, count, phases):
    """Samples (UI, phase) of signal on a grid from start; phases in UI."""
    grid = start + ui * (np.arange(count)[:, None] + phases[None, :])
    return sample(time, signal, grid)


def _open_span(margin, points):
    """Widest run of positive margin, with its ends interpolated between samples.

    Returns (left, right) in UI on the folded grid, or None when nothing is open.
    """
    flags = margin > 0
    best = None
    index = 0
    while index < len(flags):
        if not flags[index]:
            index += 1
            continue
        first = index
        while index + 1 < len(flags) and flags[index + 1]:
            index += 1
        if best is None or index - first > best[1] - best[0]:
            best = (first, index)
        index += 1
    if best is None:
        return None
    first, last = best
    left = float(first)
    if first > 0:
        left -= margin[first] / (margin[first] - margin[first - 1])
    right = float(last)
    if last < len(margin) - 1:
        right += margin[last] / (margin[last] - margin[last + 1])
    return left / points, right / points


def subeyes(time, signal, symbols, ui, start, max_lag, points=64):
    """Heights (V) and widths (UI) of the upper and lower sub-eyes of a ternary signal.

    symbols are the pair symbols sent, one a UI. The signal's UI n is matched to
    symbols[n + lag]; lag and the phase are found by correlation. A height is the
    opening at the best phase. A width is taken at the threshold that the sub-eye's
    slicer uses, the midpoint of its two mean levels at that phase (the H target
    between 0 and +, the L target between - and 0). Returns a dict with heights,
    widths, thresholds and centres, the lag and the folding start.
    """
    symbols = np.asarray(symbols)
    if set(np.unique(symbols)) - {-1, 0, 1} or not {-1, 0, 1} <= set(np.unique(symbols)):
        raise MeasureError("symbols must hold +1, 0 and -1, and nothing else")
    count = int((time[-1] - start) / ui) - 1
    if count < 16:
        raise MeasureError("waveform too short for an eye")
    folded = _folded(time, signal, start, ui, count, np.arange(points) / points)

    # lag and phase by correlation
    best = None
    for lag in range(max_lag + 1):
        used = min(count, len(symbols) - lag)
        if used < 16:
            continue
        reference = symbols[lag:lag + used] - symbols[lag:lag + used].mean()
        score = (folded[:used] * reference[:, None]).sum(axis=0) / used
        phase = int(np.argmax(score))
        if best is None or score[phase] > best[0]:
            best = (score[phase], lag, phase)
    if best is None or best[0] <= 0:
        raise MeasureError("the signal does not follow the symbols")
    _, lag, phase = best

    # two UIs around the correlation peak hold one whole eye
    start = start + ui * (phase / points - 1.0)
    if start < time[0]:
        start += ui
        lag += 1
    count = min(int((time[-1] - start) / ui) - 2, len(symbols) - lag)
    folded = _folded(time, signal, start, ui, count, np.arange(2 * points) / points)
    sent = symbols[lag:lag + count]
    result = {"lag": lag, "start": start}
    for name, top, bottom in (("upper", 1, 0), ("lower", 0, -1)):
        if not np.any(sent == top) or not np.any(sent == bottom):
            raise MeasureError(f"no symbols for the {name} sub-eye")
        highest_bottom = folded[sent == bottom].max(axis=0)
        lowest_top = folded[sent == top].min(axis=0)
        opening = lowest_top - highest_bottom
        peak = int(np.argmax(opening))
        result[f"{name}_height"] = float(max(opening[peak], 0.0))

        # slicer threshold from the mean levels at the best phase
        threshold = (folded[sent == top, peak].mean() + folded[sent == bottom, peak].mean()) / 2
        result[f"{name}_threshold"] = float(threshold)
        span = _open_span(np.minimum(lowest_top - threshold, threshold - highest_bottom), points)
        if span is None:
            result[f"{name}_width"] = 0.0
            result[f"{name}_centre"] = peak / points - 1.0
        else:
            result[f"{name}_width"] = span[1] - span[0]
            result[f"{name}_centre"] = (span[0] + span[1]) / 2 - 1.0
    return result


def sampling_offset(edges, eyes, ui):
    """Mean offset (UI) of clock edges from the sub-eyes' common centre, in [-0.5, 0.5).

    A positive offset samples late.
    """
    edges = np.asarray(edges)
    if edges.size == 0:
        raise MeasureError("no sampling edges")
    centre = eyes["start"] + ui * (1.0 + (eyes["upper_centre"] + eyes["lower_centre"]) / 2)
    offsets = (edges - centre) / ui
    offsets = offsets - np.round(offsets)
    # average on the circle so offsets near +-0.5 do not cancel
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets)))
    return float(angle / (2 * np.pi))


def worst_subeye(eyes):
    """Smallest height and smallest width over the two sub-eyes."""
    height = min(eyes["upper_height"], eyes["lower_height"])
    width = min(eyes["upper_width"], eyes["lower_width"])
    return height, width


# ------------------------------------------------------------------------------
# Clocks and start-up
# ------------------------------------------------------------------------------

def period_jitter(edges):
    """Period jitter of a clock from its edge times: (rms, peak-to-peak) in seconds.

    Each period is taken against the mean period of the record.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4:
        raise MeasureError("period jitter needs at least four edges")
    periods = np.diff(edges)
    if np.any(periods <= 0) or not np.all(np.isfinite(periods)):
        raise MeasureError("edge times must rise")
    deviation = periods - periods.mean()
    return float(np.sqrt(np.mean(deviation ** 2))), float(deviation.max() - deviation.min())


def mean_high_time(time, signal, threshold, begin, end):
    """Mean time a clock spends above threshold, over the pulses that rise in [begin, end)."""
    rises = rising_edges(time, signal, threshold)
    falls = rising_edges(time, -np.asarray(signal), -threshold)
    rises = rises[(rises >= begin) & (rises < end)]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(highs) < 2:
        raise MeasureError("fewer than two clock pulses in the window")
    return float(np.mean(highs))


def settled_at(time, signal, target, tolerance):
    """First time from which signal stays within tolerance of target to the end."""
    outside = np.nonzero(np.abs(np.asarray(signal) - target) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    return float(time[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def mean_power(time, voltage, current, begin, end):
    """Mean of voltage times current drawn over [begin, end]."""
    if not begin < end or begin < time[0] or end > time[-1]:
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(begin, end, 4001)
    power = sample(time, voltage, grid) * sample(time, current, grid)
    return float(np.trapezoid(power, grid) / (end - begin))


def peak_droop(time, rail, nominal, begin, end):
    """Largest drop of rail below nominal over [begin, end]."""
    mask = (time >= begin) & (time <= end)
    if not np.any(mask):
        raise MeasureError("droop window outside the waveform")
    return float(nominal - np.asarray(rail)[mask].min())


def peak_overshoot(time, rails, nominal, begin, end):
    """Largest rise of any rail above nominal over [begin, end], with the index
    of that rail and the time of its peak."""
    time = np.asarray(time)
    mask = (time >= begin) & (time <= end)
    if not rails or not np.any(mask):
        raise MeasureError("overshoot window outside the waveform")
    worst = None
    for index, rail in enumerate(rails):
        rail = np.asarray(rail)
        if rail.shape != time.shape or not np.all(np.isfinite(rail[mask])):
            raise MeasureError(f"rail {index} is not a finite waveform on the time axis")
        peak = int(np.argmax(np.where(mask, rail, -np.inf)))
        if worst is None or rail[peak] - nominal > worst[0]:
            worst = (float(rail[peak] - nominal), index, float(time[peak]))
    return worst
