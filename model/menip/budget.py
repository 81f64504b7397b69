# ==============================================================================
# budget.py        Peak-distortion voltage and timing budget of the link
# ==============================================================================

import math

import numpy as np

from . import measure
from .params import ModelError

UI                 = 625e-12    # s, 1.6 GBd
Q_1E12             = 7.034      # Gaussian tail of 1e-12 on one side
NOISE_RMS          = 2e-3       # V at the summer output
RJ_RMS             = 5e-12      # s, random jitter of the sampling instant
COMPRESSION_LEVEL  = 0.83       # V, pair difference at which the compression is given
RAIL_INDUCTANCE    = 400e-12    # H, each die's VDD and VSS
DECAP_C            = 1.27e-9    # F, tx_decap, on each die
DECAP_R            = 1.08       # ohm, its damping resistor
PAIRS              = [(0, 1), (2, 3), (4, 5), (6, 7)]
PRE                = 2          # cursors before the main one
POST               = 12         # cursors after it, for the summer pole and the rail ring
RAIL_UIS           = 24         # record of the rail's response to one UI of current
PPD_MAX_ONES       = 4          # at most one wire at 1 in each of four pairs
SE_MAX_ONES        = 8


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

def pole(signal, step, f3db):
    """First-order low pass along the last axis, exact for a signal held over each step."""
    decay = math.exp(-2 * math.pi * f3db * step)
    signal = np.asarray(signal, dtype=float)
    length = signal.shape[-1]

    # y[n] = decay y[n-1] + (1 - decay) x[n], as a convolution with its whole kernel
    kernel = (1 - decay) * decay ** np.arange(length)
    size = 1 << (2 * length - 1).bit_length()
    spectrum = np.fft.rfft(signal, size) * np.fft.rfft(kernel, size)
    return np.fft.irfft(spectrum, size)[..., :length]


def compress(difference, compression_pct):
    """Summer input after third-order compression, compression_pct at COMPRESSION_LEVEL."""
    difference = np.asarray(difference, dtype=float)
    return difference * (1 - compression_pct / 100 * (difference / COMPRESSION_LEVEL) ** 2)


def rejection_gain(rejection_db):
    """Common mode to differential, referred to the differential input."""
    return 10 ** (-rejection_db / 20)


# ------------------------------------------------------------------------------
# Cursors and peak distortion
# ------------------------------------------------------------------------------

def crossing(signal, level):
    """First index where signal rises through level, with a linear fraction."""
    above = np.nonzero(np.asarray(signal) >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("pulse never rises through its half height")
    index = above[0]
    return index - 1 + (level - signal[index - 1]) / (signal[index] - signal[index - 1])


def cursors(pulse, origin, points, pre=PRE, post=POST):
    """Samples [n, phase] of pulse at origin + phase + n UI, n from -pre to post.

    phase runs over two UIs, from half a UI before the origin, on the pulse's
    own grid of points per UI. Samples off the record are zero.
    """
    pulse = np.asarray(pulse, dtype=float)
    phases = np.arange(2 * points) - points // 2
    shifts = np.arange(-pre, post + 1)[:, None] * points
    index = origin + phases[None, :] + shifts
    inside = (index >= 0) & (index < pulse.shape[-1])
    values = np.where(inside, pulse[..., np.clip(index, 0, pulse.shape[-1] - 1)], 0.0)
    return values


def worst_sum(options, skip_main=False, pre=PRE):
    """Lowest and highest sums over UIs of one choice among options in each UI.

    options is [choice, n, phase] and a choice of zero is always open. The main
    cursor (index pre) is left out with skip_main, because its symbol is fixed.
    """
    options = np.asarray(options, dtype=float)
    zero = np.zeros((1,) + options.shape[1:])
    options = np.concatenate((zero, options))
    low = options.min(axis=0)
    high = options.max(axis=0)
    if skip_main:
        low[pre] = 0.0
        high[pre] = 0.0
    return low.sum(axis=0), high.sum(axis=0)


def open_span(margin, centre=None):
    """First and last index of the run of positive margin that holds centre.

    centre defaults to the index of the largest margin. An eye that is shut
    gives an empty span (last below first).
    """
    margin = np.asarray(margin)
    if centre is None:
        centre = int(np.argmax(margin))
    if margin[centre] <= 0:
        return centre, centre - 1
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1
    return left, right


def eye(top, bottom, threshold, points, vertical=0.0, closure=0.0):
    """Height, best phase and width (UI) of one eye at its threshold.

    top and bottom are the envelopes over phase; the eye is open where both
    clear the threshold by vertical. closure (points) is timing that the
    envelopes do not hold, taken half from each side.
    """
    opening = top - bottom
    best = int(np.argmax(opening))
    margin = np.minimum(top - threshold, threshold - bottom) - vertical
    left, right = open_span(margin, int(np.argmax(margin)))
    if closure:
        left, right = left + closure / 2, right - closure / 2
    return {
        "height": float(opening[best]),
        "best": best,
        "left": left,
        "right": right,
        "width": max(right - left + 1, 0) / points,
    }


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def rail_response(current, step, inductance=RAIL_INDUCTANCE, capacitance=DECAP_C, resistance=DECAP_R):
    """Die rails for a current drawn out of VDD and returned off the die.

    Returns (collapse, vdd_drop, vss_rise) in volts. The decoupling (C with R
    in series) sits across the die, and each rail reaches the ideal supply
    through its own inductance. The same current flowing into the VSS of a die
    and out off the die gives the rise of that VSS as vdd_drop.
    """
    current = np.asarray(current, dtype=float)
    slope = np.gradient(current, step)
    count = current.size
    branch = 0.0          # current in the VSS inductance and the decoupling
    charge = 0.0          # decoupling voltage from its rest value
    collapse = np.empty(count)
    vss_rise = np.empty(count)
    for index in range(count):
        # both inductances in series with the decoupling branch
        across = charge + resistance * branch
        change = (-across - inductance * slope[index]) / (2 * inductance)
        collapse[index] = across
        vss_rise[index] = inductance * change
        branch += change * step
        charge += branch * step / capacitance
    # collapse is the drop of VDD minus VSS across the die
    collapse = -collapse
    vdd_drop = collapse - vss_rise
    return collapse, vdd_drop, vss_rise


def rail_cursors(current, step, points, delay, f3db, origin):
    """Cursors of the rail terms at the summer for one UI of current.

    The channel passes the rails' slow movement at its DC division, so each
    term is delayed by the channel's edge delay and filtered by the summer
    pole; the division is applied by the caller.
    """
    terms = np.array(rail_response(current, step))
    shift = int(round(delay / step))
    terms = np.concatenate((np.zeros((3, shift)), terms[:, :terms.shape[1] - shift]), axis=1)
    terms = pole(terms, step, f3db)
    return cursors(terms, origin, points, PRE, RAIL_UIS - PRE - 1)


def bounded(cursor_values, most):
    """Lowest and highest sum when each UI carries 0 to most units of one response."""
    low = most * np.minimum(cursor_values, 0.0).sum(axis=-2)
    high = most * np.maximum(cursor_values, 0.0).sum(axis=-2)
    return low, high


def clock_term(cursor_values):
    """Largest and smallest sum of a 1010 pattern, over both of its alignments."""
    count = cursor_values.shape[-2]
    even = cursor_values[..., 0:count:2, :].sum(axis=-2)
    odd = cursor_values[..., 1:count:2, :].sum(axis=-2)
    return np.minimum(even, odd), np.maximum(even, odd)


# ------------------------------------------------------------------------------
# Link
# ------------------------------------------------------------------------------

class Link:
    """One channel's responses at the summer input, with the rail terms.

    grid and matrix come from the pulse runs: matrix[driven, victim, time] is
    the far-end voltage for a one-volt, one-UI source pulse on the driven wire.
    """

    def __init__(self, grid, matrix, vdd, pullup, pulldown, term, summer, ui=UI, source=None):
        self.step = float(grid[1] - grid[0])
        self.points = int(round(ui / self.step))
        if abs(self.points * self.step - ui) > 1e-3 * self.step:
            raise ModelError("the response grid does not divide the UI")
        self.ui = ui
        self.vdd = vdd
        self.pullup = pullup
        self.pulldown = pulldown
        self.term = term
        self.gain = summer["gain"]
        self.f3db = summer["f3db_hz"]
        self.compression = summer["compression_pct"]
        self.rejection = rejection_gain(summer["rejection_db"])

        # pads in volts, then the summer's pole
        length = (PRE + POST + 3) * self.points
        matrix = np.asarray(matrix, dtype=float)
        if matrix.ndim != 3 or matrix.shape[0] != matrix.shape[1] or matrix.shape[2] > length:
            raise ModelError("response matrix must be [driven, victim, time] and shorter than its record")
        padded = np.zeros(matrix.shape[:2] + (length,))
        padded[:, :, :matrix.shape[2]] = vdd * matrix
        self.wires = matrix.shape[0]
        self.pad = padded
        self.summer_in = pole(padded, self.step, self.f3db)

        # UI start at the summer: wire 0's own pulse through half its settled level.
        # A run of 1s dips between UIs where the pulse's fall leads its rise, so the
        # level is the median over phase of the cursor sum, not its mean.
        own_pad = cursors(self.pad[0, 0], 0, self.points, PRE, POST)
        self.level = float(np.median(own_pad.sum(axis=0)))
        if self.level <= 0:
            raise ModelError("wire 0 carries no level")
        self.origin = int(round(crossing(self.summer_in[0, 0], self.level / 2)))
        pad_crossing = crossing(self.pad[0, 0], self.level / 2) * self.step
        source_crossing = (source if source is not None else 0.0)
        self.channel_delay = pad_crossing - source_crossing
        self.data_path = (crossing(self.summer_in[0, 0], self.level / 2)
                          - crossing(self.pad[0, 0], self.level / 2)) * self.step

        # DC division of the wire and its current at the 1 level
        self.division = self.level / vdd
        self.current = self.level / term
        self.channel_ohm = term / self.division - pullup - term

    # --------------------------------------------------------------------------
    # Summer output
    # --------------------------------------------------------------------------

    def output(self, difference):
        """Summer output for an input difference."""
        return self.gain * compress(difference, self.compression)

    def mid_level(self):
        """Pad level of a wire in mid mode, half the segments pulling each way."""
        source = self.vdd * self.pulldown / (self.pullup + self.pulldown)
        resistance = 2 * self.pullup * self.pulldown / (self.pullup + self.pulldown)
        return source * self.term / (resistance + self.channel_ohm + self.term)

    def target(self):
        """H target at the summer output, the L target being its mirror."""
        return float(self.output(self.mid_level()))

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    def rail_terms(self, source_waveform, switching=None):
        """Cursors [term, n, phase] of rail collapse, VDD drop and VSS rise.

        Each is for one wire at 1 for one UI. A rail reaches a wire's pad at the
        wire's DC division. The VDD drop of the transmit die's formula is also
        the receive die's VSS rise, for the same current flowing in through its
        terminations. switching (A against time) adds the transmit die's own
        current in a lone 1, for the transmit die's rails alone.
        """
        time = np.arange((RAIL_UIS + PRE + 3) * self.points) * self.step
        current = self.current * source_waveform(time, self.ui)
        if switching is not None:
            current = current + switching(time)
        return rail_cursors(current, self.step, self.points, self.channel_delay, self.f3db, self.origin)

    # --------------------------------------------------------------------------
    # Cursors
    # --------------------------------------------------------------------------

    def cursors(self, signal):
        return cursors(signal, self.origin, self.points)

    def pair_cursors(self, pair):
        """Difference and common-mode cursors [driven, n, phase] at a pair."""
        a, b = pair
        difference = self.cursors(self.summer_in[:, a] - self.summer_in[:, b])
        common = self.cursors((self.summer_in[:, a] + self.summer_in[:, b]) / 2)
        return difference, common


# ------------------------------------------------------------------------------
# Envelopes
# ------------------------------------------------------------------------------

def ppd_envelopes(plus, minus, aggressors, rail_diff, rail_common):
    """Upper and lower sub-eye envelopes (top, bottom) at the summer input.

    plus and minus are the pair's cursors [n, phase] for its + and - wire. A
    UI of the pair adds nothing, plus or minus; a UI of an aggressor pair adds
    nothing or one of its two wires, never both. aggressors holds, for each
    aggressor pair, its options [choice, n, phase] at their lowest and at their
    highest. rail_diff is the bound on how far the rails pull a + or - level
    towards zero, rail_common the bound on common mode through the rejection.
    """
    isi_low, isi_high = worst_sum([plus, minus], skip_main=True)
    crosstalk_low = sum(worst_sum(low)[0] for low, _ in aggressors) if aggressors else 0.0
    crosstalk_high = sum(worst_sum(high)[1] for _, high in aggressors) if aggressors else 0.0
    low = isi_low + crosstalk_low - rail_common
    high = isi_high + crosstalk_high + rail_common
    upper = (plus[PRE] + low - rail_diff, high)
    lower = (low, minus[PRE] + high + rail_diff)
    return {"upper": upper, "lower": lower}


def se_envelopes(main, aggressors, rail_one, rail_zero):
    """Single-ended envelopes (top, bottom) at the summer input.

    Every other wire switches on its own, so each is an aggressor with one
    option. rail_one bounds how far the rails pull the 1 level down, rail_zero
    how far they push the 0 level up.
    """
    isi_low, isi_high = worst_sum([main], skip_main=True)
    crosstalk_low = sum(worst_sum([wire])[0] for wire in aggressors)
    crosstalk_high = sum(worst_sum([wire])[1] for wire in aggressors)
    top = main[PRE] + isi_low + crosstalk_low - rail_one
    bottom = isi_high + crosstalk_high + rail_zero
    return top, bottom


def aggressor_options(difference, common, pair, rejection, pairs=PAIRS):
    """Options of every pair but this one, common mode taken at its worst sign."""
    options = []
    for other in pairs:
        if other == pair:
            continue
        stray = rejection * np.abs(common[list(other)])
        options.append((difference[list(other)] - stray, difference[list(other)] + stray))
    return options


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def edge_closure(rise_delays, fall_delays):
    """Width (s) that the spread of the transmit edges takes beyond the mean pulse.

    The model's pulse rises at the mean rise delay and falls at the mean fall
    delay. A sub-eye opens at the latest crossing that starts its UI, rising
    or falling, and closes at the earliest one that ends it.
    """
    rises = np.asarray(rise_delays, dtype=float)
    falls = np.asarray(fall_delays, dtype=float)
    if rises.size == 0 or falls.size == 0:
        raise ModelError("edge closure needs rising and falling delays")
    late = max(rises.max(), falls.max()) - max(rises.mean(), falls.mean())
    early = min(rises.mean(), falls.mean()) - min(rises.min(), falls.min())
    return float(late + early)


def opening_1e12(width_pd, clock_pp, ui=UI, q=Q_1E12, jitter=RJ_RMS):
    """Horizontal opening at 1e-12 from a peak-distortion width (UI).

    The random jitter closes q sigma on each side, the clock path's bounded
    supply jitter its peak to peak.
    """
    return max(width_pd - (2 * q * jitter + clock_pp) / ui, 0.0)


def q_of(ber):
    """One-sided Gaussian tail argument of a bit error rate."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def rail_bounds(rails, most):
    """Bounds over phase of the rail terms with 0 to most wires at 1 a UI and the clock wire."""
    bounds = {}
    for index, name in enumerate(("collapse", "vdd_drop", "vss_rise")):
        low, high = bounded(rails[index], most)
        clock_low, clock_high = clock_term(rails[index])
        bounds[name] = (low + clock_low, high + clock_high)
    return bounds


def clock_jitter_pp(bounds, sensitivity_ps_per_mv):
    """Bounded clock path jitter (s, peak to peak) from the receive rail's collapse.

    The delay falls as the supply rises, so the sensitivity is usually negative;
    only its size matters here.
    """
    low, high = bounds["collapse"]
    return float((high - low).max()) * 1e3 * abs(sensitivity_ps_per_mv) * 1e-12


def rail_over_pattern(cursor_values, ones, every=25):
    """One rail term sampled once a UI over a pattern of wires at 1 [UI], every few phases.

    Returns [UI, phase]. The sample of UI m is the sum over n of ones[m - n]
    times cursor n. Row 0 is UI count - 1 - PRE, the first UI whose cursors
    all fall inside the pattern.
    """
    ones = np.asarray(ones, dtype=float)
    taps = cursor_values[:, ::every]
    count = taps.shape[0]
    samples = np.array([np.convolve(ones, taps[:, column])[count - 1:ones.size]
                        for column in range(taps.shape[1])])
    return samples.T


def magnitude(bound):
    low, high = bound
    return np.maximum(np.abs(low), np.abs(high))


def ppd_budget(link, rails, clock_pp, pairs=PAIRS, closure=0.0):
    """Sub-eyes of every pair at the summer output.

    closure (s) is the transmit edges' timing that the mean pulse does not hold.
    """
    closure_points = closure / link.step
    bounds = rail_bounds(rails, PPD_MAX_ONES)
    rail_diff = link.division * np.maximum(bounds["collapse"][1], 0.0)
    rail_common = link.rejection * link.division * (
        np.maximum(magnitude(bounds["vdd_drop"]), magnitude(bounds["vss_rise"]))
        + magnitude(bounds["vdd_drop"]))
    target = link.target()
    noise = Q_1E12 * NOISE_RMS
    results = []
    for pair in pairs:
        difference, common = link.pair_cursors(pair)
        plus, minus = difference[pair[0]], difference[pair[1]]
        aggressors = aggressor_options(difference, common, pair, link.rejection, pairs)
        envelopes = ppd_envelopes(plus, minus, aggressors, rail_diff, rail_common)
        for name, threshold in (("upper", target), ("lower", -target)):
            top, bottom = (link.output(side) for side in envelopes[name])
            shape = eye(top, bottom, threshold, link.points, closure=closure_points)
            noisy = eye(top, bottom, threshold, link.points, vertical=noise, closure=closure_points)
            result = {
                "pair": pair,
                "eye": name,
                "height": shape["height"],
                "width": shape["width"],
                "height_1e12": max(shape["height"] - 2 * noise, 0.0),
                "width_noise": noisy["width"],
                "width_1e12": opening_1e12(noisy["width"], clock_pp, link.ui),
                "left": shape["left"],
                "right": shape["right"],
                "best": shape["best"],
                "closure": closure_points,
                "top": top,
                "bottom": bottom,
                "threshold": threshold,
            }
            result["terms"] = ppd_terms(link, pair, plus, minus, aggressors, rail_diff, rail_common,
                                        name, shape["best"])
            results.append(result)
    return results


def ppd_terms(link, pair, plus, minus, aggressors, rail_diff, rail_common, name, best):
    """Voltage budget of one sub-eye at its best phase, at the summer's linear gain."""
    a, b = pair
    own_plus = link.cursors(link.summer_in[a, a])
    own_minus = -link.cursors(link.summer_in[b, b])
    isi_low, isi_high = worst_sum([own_plus, own_minus], skip_main=True)
    pair_low, pair_high = worst_sum([plus, minus], skip_main=True)
    crosstalk = sum(worst_sum(high)[1] - worst_sum(low)[0] for low, high in aggressors)
    main = plus[PRE] if name == "upper" else -minus[PRE]
    gain = link.gain * 1e3
    return {
        "level_mv": gain * main[best],
        "isi_mv": gain * (isi_high - isi_low)[best],
        "inpair_crosstalk_mv": gain * ((pair_high - pair_low) - (isi_high - isi_low))[best],
        "outpair_crosstalk_mv": gain * crosstalk[best],
        "tx_bounce_mv": gain * rail_diff[best],
        "rail_common_mv": gain * 2 * rail_common[best],
    }


def crosstalk_peak(link, pairs=PAIRS):
    """Largest spread over phase of out-of-pair crosstalk at any pair's summer output (V)."""
    worst_spread = 0.0
    for pair in pairs:
        difference, common = link.pair_cursors(pair)
        options = aggressor_options(difference, common, pair, link.rejection, pairs)
        spread = sum(worst_sum(high)[1] - worst_sum(low)[0] for low, high in options)
        worst_spread = max(worst_spread, float(spread.max()))
    return link.gain * worst_spread


def se_crosstalk_peak(link):
    """Largest spread over phase of crosstalk at any single-ended wire (V, summer output)."""
    worst_spread = 0.0
    for wire in range(link.wires):
        spread = sum(worst_sum([link.cursors(link.summer_in[other, wire])])[1]
                     - worst_sum([link.cursors(link.summer_in[other, wire])])[0]
                     for other in range(link.wires) if other != wire)
        worst_spread = max(worst_spread, float(spread.max()))
    return link.gain * worst_spread


def se_budget(link, rails, clock_pp, closure=0.0):
    """Single-ended eye of every wire against a reference at half its level."""
    closure_points = closure / link.step
    bounds = rail_bounds(rails, SE_MAX_ONES)
    drop, rise = bounds["vdd_drop"], bounds["vss_rise"]
    receive = bounds["vdd_drop"]
    rail_one = link.division * np.maximum(drop[1] + receive[1], 0.0)
    rail_zero = link.division * np.maximum(rise[1] - receive[0], 0.0)
    reference = link.level / 2
    noise = Q_1E12 * NOISE_RMS
    results = []
    for wire in range(link.wires):
        main = link.cursors(link.summer_in[wire, wire])
        aggressors = [link.cursors(link.summer_in[other, wire]) for other in range(link.wires) if other != wire]
        top, bottom = se_envelopes(main, aggressors, rail_one, rail_zero)
        top, bottom = link.output(top - reference), link.output(bottom - reference)
        shape = eye(top, bottom, 0.0, link.points, closure=closure_points)
        noisy = eye(top, bottom, 0.0, link.points, vertical=noise, closure=closure_points)
        results.append({
            "wire": wire,
            "height": shape["height"],
            "width": shape["width"],
            "height_1e12": max(shape["height"] - 2 * noise, 0.0),
            "width_noise": noisy["width"],
            "width_1e12": opening_1e12(noisy["width"], clock_pp, link.ui),
            "top": top,
            "bottom": bottom,
            "threshold": 0.0,
            "closure": closure_points,
        })
    return results


def worst(results, key):
    """The result with the smallest value of key."""
    if not results:
        raise ModelError("no eye to pick from")
    return min(results, key=lambda result: result[key])


# ------------------------------------------------------------------------------
# Sub-eye for given symbols
# ------------------------------------------------------------------------------

def pair_levels(symbols):
    """Wire levels (P, N) of a pair's symbols."""
    symbols = np.asarray(symbols)
    if set(np.unique(symbols)) - {-1, 0, 1}:
        raise ModelError("pair symbols must be +1, 0 or -1")
    return np.array([symbols == 1, symbols == -1], dtype=float)


def waveform(link, levels, source_waveform, pair=(0, 1), clock=True):
    """Summer output of one pair for the wire levels [wire, UI] of every wire.

    The pair's difference is the superposition of every wire's pulses. The
    transmit rail's collapse under the pattern's own current moves the wire at
    1 of the pair towards zero. Returns (time, output), time from the first UI's
    start at the summer.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != link.wires:
        raise ModelError(f"wire levels must be [{link.wires}, UI]")
    count = levels.shape[1]
    points = link.points
    length = (count + RAIL_UIS + 3) * points
    a, b = pair
    pulse = link.summer_in[:, a] - link.summer_in[:, b]
    span = pulse.shape[1]

    # data
    difference = np.zeros(length)
    for wire in range(link.wires):
        for index in np.nonzero(levels[wire])[0]:
            start = index * points
            difference[start:start + span] += levels[wire, index] * pulse[wire, :length - start]

    # rail collapse under the pattern's current, clock wire included
    time = np.arange(length) * link.step
    ones = levels.sum(axis=0) + (np.arange(count) % 2 if clock else 0)
    shape = source_waveform(time[:(RAIL_UIS + 3) * points], link.ui)
    shape = shape[:np.nonzero(shape)[0][-1] + 1]
    drive = np.zeros(length)
    symbol = np.zeros(length)
    for index in range(count):
        start = index * points
        drive[start:start + shape.size] += ones[index] * shape
        symbol[start:start + shape.size] += (levels[a, index] - levels[b, index]) * shape
    collapse = rail_response(link.current * drive, link.step)[0]
    shift = int(round(link.channel_delay / link.step))
    error = np.concatenate((np.zeros(shift), (collapse * symbol)[:length - shift]))
    difference -= link.division * pole(error, link.step, link.f3db)

    output = link.output(difference[link.origin:])
    return time[:output.size], output


def symbol_subeye(link, levels, source_waveform, settle=4, pair=(0, 1)):
    """Model sub-eyes for the wire levels a lane sent, measured as the lane measures.

    The first settle UIs are left out. Returns the dict of measure.subeyes with
    the worst height and width added.
    """
    levels = np.asarray(levels)
    time, output = waveform(link, levels, source_waveform, pair)
    symbols = (levels[pair[0]] - levels[pair[1]]).astype(int)
    try:
        eyes = measure.subeyes(time, output, symbols[settle:], link.ui, settle * link.ui, max_lag=2)
    except measure.MeasureError as error:
        raise ModelError(f"model sub-eye: {error}") from error
    eyes["height"], eyes["width"] = measure.worst_subeye(eyes)
    return eyes


def height_error_pct(model_height, transistor_height):
    """Model sub-eye height against the transistors', in percent of the transistors'."""
    if transistor_height <= 0:
        raise ModelError("the transistor sub-eye is shut")
    return 100 * abs(model_height - transistor_height) / transistor_height


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

def bathtub(result, points, clock_pp, ui=UI, jitter=RJ_RMS, noise=NOISE_RMS, steps=60):
    """Left and right edges (UI from the UI's start) of an eye against error rate.

    At each Gaussian argument q the eye at its threshold closes q noise sigmas
    vertically, then q jitter sigmas and half the clock's bounded jitter on
    each side.
    """
    curve = {"ber": [], "left_ui": [], "right_ui": []}
    for q in np.linspace(0.0, 8.0, steps):
        shape = eye(result["top"], result["bottom"], result["threshold"], points, vertical=q * noise,
                    closure=result.get("closure", 0.0))
        if shape["right"] < shape["left"]:
            break
        shrink = (q * jitter + clock_pp / 2) / ui
        left = (shape["left"] - points // 2) / points + shrink
        right = (shape["right"] + 1 - points // 2) / points - shrink
        if right <= left:
            break
        curve["ber"].append(0.5 * math.erfc(q / math.sqrt(2)))
        curve["left_ui"].append(left)
        curve["right_ui"].append(right)
    return curve


def window_ps(results, points, step):
    """Phases (ps after the UI's start) where both sub-eyes of a pair are open at their targets."""
    left = max(result["left"] for result in results)
    right = min(result["right"] for result in results)
    if right < left:
        raise ModelError("the sub-eyes share no open phase")
    return (left - points // 2) * step * 1e12, (right + 1 - points // 2) * step * 1e12


# ------------------------------------------------------------------------------
# Coding
# ------------------------------------------------------------------------------

def pairs_at_11(levels, pairs=PAIRS):
    """Pair symbols that carry (1,1) in wire levels [wire, UI]."""
    levels = np.asarray(levels)
    return int(sum(np.count_nonzero((levels[a] == 1) & (levels[b] == 1)) for a, b in pairs))
