# ==============================================================================
# capture.py        Slicer outputs against the retimer's capture edges
# ==============================================================================

import numpy as np

from .measure import MeasureError

# Each phase's decisions and the clock edges that first capture them in
# rx_retimer. Phases 0, 2 and 3 close on the edge that clocks their own
# slicer. Phase 1 goes straight to the word flip-flops and latches, which
# take it on both edges of the word clock.
CAPTURE = (
    (0, "v(ph0)", "rising"),
    (1, "v(xretimer_rx.cw)", "both"),
    (2, "v(ph2)", "rising"),
    (3, "v(ph3)", "rising"),
)
WINDOW = 2.5e-9


def crossings(time, signal, threshold, kind):
    """Interpolated times where signal crosses threshold: rising, falling or both."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a waveform and its time differ in length or are empty")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("a waveform holds values that are not finite")
    above = signal > threshold
    if kind == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif kind == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif kind == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise MeasureError(f"unknown edge kind {kind!r}")
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def margins(time, data, clock, threshold, kind, after=0.0, window=WINDOW):
    """Worst setup and hold (s) of data against the capture edges of clock.

    For each capture edge past after, setup runs from data's last crossing in
    the window before the edge, and hold to its next crossing in the window
    after it.
    """
    edges = crossings(time, clock, threshold, kind)
    edges = edges[(edges > after + window) & (edges < time[-1] - window)]
    if edges.size == 0:
        raise MeasureError("no capture edge inside the run")
    changes = crossings(time, data, threshold, "both")
    setups = []
    holds = []
    for edge in edges:
        before = changes[(changes > edge - window) & (changes <= edge)]
        later = changes[(changes > edge) & (changes < edge + window)]
        if before.size:
            setups.append(edge - before[-1])
        if later.size:
            holds.append(later[0] - edge)
    if not setups or not holds:
        raise MeasureError("the decisions never change near a capture edge")
    return min(setups), min(holds)


def phase_margins(wave, threshold, after):
    """Setup and hold (s) of each phase's H and L decisions, by phase."""
    missing = [name for name in ["time"] + [clock for _, clock, _ in CAPTURE]
               + [f"v({kind}{phase})" for kind in "hl" for phase, _, _ in CAPTURE] if name not in wave]
    if missing:
        raise MeasureError(f"waveforms missing: {', '.join(missing)}")
    time = wave["time"]
    result = {}
    for phase, clock, kind in CAPTURE:
        found = []
        for name in (f"v(h{phase})", f"v(l{phase})"):
            try:
                found.append(margins(time, wave[name], wave[clock], threshold, kind, after))
            except MeasureError as error:
                raise MeasureError(f"{name[2:-1]}: {error}") from error
        result[phase] = (min(item[0] for item in found), min(item[1] for item in found))
    return result


def worst(result):
    """Phase and value of the smallest setup and of the smallest hold."""
    if not result:
        raise MeasureError("no phase measured")
    setup = min(result.items(), key=lambda item: item[1][0])
    hold = min(result.items(), key=lambda item: item[1][1])
    return (setup[0], setup[1][0]), (hold[0], hold[1][1])
