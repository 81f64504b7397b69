# ==============================================================================
# params.py        Block-run parameters and codes for the budget model
# ==============================================================================

import json
import math
import pathlib


class ModelError(ValueError):
    """An input that the budget model cannot use."""


# ------------------------------------------------------------------------------
# Block-run parameters
# ------------------------------------------------------------------------------

TRIM_BITS  = 7
TRIM_CODES = 1 << TRIM_BITS

# key -> list length, or None for a single number
NUMBERS = {
    "vdd":                     None,
    "temp":                    None,
    "ui_s":                    None,
    "driver_pullup_ohm":       64,
    "driver_pulldown_ohm":     64,
    "term_ohm":                64,
    "zq_pullup_ohm":           64,
    "zq_pulldown_ohm":         64,
    "zq_offset_mv":            8,
    "summer_gain":             None,
    "summer_f3db_hz":          None,
    "summer_step_f3db_hz":     None,
    "front_input_f":           None,
    "summer_compression_pct":  None,
    "summer_cm_v":             None,
    "summer_rejection_db":     None,
    "slicer_threshold_mv":     TRIM_CODES,
    "slicer_threshold_h0_mv":  TRIM_CODES,
    "slicer_threshold_h1_mv":  TRIM_CODES,
    "slicer_threshold_h2_mv":  TRIM_CODES,
    "slicer_threshold_h3_mv":  TRIM_CODES,
    "slicer_threshold_l0_mv":  TRIM_CODES,
    "slicer_threshold_l1_mv":  TRIM_CODES,
    "slicer_threshold_l2_mv":  TRIM_CODES,
    "slicer_threshold_l3_mv":  TRIM_CODES,
    "slicer_clk_to_q_ps":      None,
    "slicer_aperture_ps":      None,
    "clock_delay_ps":          128,
    "duty_shift_ps":           16,
    "clock_path_ps":           None,
    "clock_supply_ps_per_mv":  None,
    "data_path_ps":            None,
}

# physical ranges that catch a unit slip or a swapped key
RANGES = {
    "vdd":                     (1.5, 2.1),
    "temp":                    (-60.0, 150.0),
    "ui_s":                    (2e-10, 2e-9),
    "summer_gain":             (0.02, 2.0),
    "summer_f3db_hz":          (1e8, 1e12),
    "summer_step_f3db_hz":     (1e8, 1e12),
    "front_input_f":           (0.0, 5e-12),
    "summer_compression_pct":  (-30.0, 30.0),
    "summer_cm_v":             (0.0, 2.1),
    "summer_rejection_db":     (0.0, 200.0),
    "slicer_aperture_ps":      (0.0, 625.0),
}


# edge block run of the serialiser and driver, with physical ranges
TRANSMIT = {
    "tx_pulse_step_s":         (1e-14, 1e-11),
    "tx_pulse_open_s":         (0.0, 1e-9),
    "tx_rise_ps":              (1.0, 500.0),
    "tx_fall_ps":              (1.0, 500.0),
    "tx_supply_ps_per_mv":     (-20.0, 20.0),
}
TX_DELAYS = ("tx_rise_delay_ps", "tx_fall_delay_ps")
TX_EDGES = 5
TX_PULSE_POINTS = 100


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}: not finite")
    return float(value)


def check_params(raw):
    """Checked copy of a params dict: every key present, sized and finite."""
    if not isinstance(raw, dict):
        raise ModelError("params: not a JSON object")
    if not isinstance(raw.get("corner"), str) or not raw["corner"]:
        raise ModelError("params: 'corner' missing or not a name")
    params = {"corner": raw["corner"]}
    for key, length in NUMBERS.items():
        if key not in raw:
            raise ModelError(f"params: '{key}' missing")
        value = raw[key]
        if length is None:
            params[key] = _number(value, key)
            continue
        if not isinstance(value, list) or len(value) != length:
            raise ModelError(f"params: '{key}' must be a list of {length}")
        params[key] = [_number(item, f"{key}[{index}]") for index, item in enumerate(value)]
    for key, (low, high) in RANGES.items():
        if not low <= params[key] <= high:
            raise ModelError(f"params: '{key}' = {params[key]:g} outside {low:g}..{high:g}")
    for key in ("driver_pullup_ohm", "driver_pulldown_ohm", "term_ohm", "zq_pullup_ohm", "zq_pulldown_ohm"):
        if min(params[key]) <= 0:
            raise ModelError(f"params: '{key}' holds an impedance that is not positive")

    # the transmit pulse, which the model never replaces by a ramp
    for key, (low, high) in TRANSMIT.items():
        if key not in raw:
            raise ModelError(f"params: '{key}' missing (edge block run)")
        params[key] = _number(raw[key], key)
        if not low <= params[key] <= high:
            raise ModelError(f"params: '{key}' = {params[key]:g} outside {low:g}..{high:g}")
    for key in TX_DELAYS:
        value = raw.get(key)
        if not isinstance(value, list) or len(value) != TX_EDGES:
            raise ModelError(f"params: '{key}' must be a list of {TX_EDGES} (edge block run)")
        params[key] = [_number(item, f"{key}[{index}]") for index, item in enumerate(value)]

    # The edge run takes each delay within half a UI of the edges' circular
    # mean, which lies inside one UI, so a delay near a whole UI can read a
    # little over it.
    ui_ps = params["ui_s"] * 1e12
    delays = params["tx_rise_delay_ps"] + params["tx_fall_delay_ps"]
    mean = sum(delays) / len(delays)
    if not 0 <= mean < ui_ps or any(abs(item - mean) >= ui_ps / 2 for item in delays):
        raise ModelError("params: the transmit edge delays do not lie within one UI")
    pulse = raw.get("tx_pulse")
    if not isinstance(pulse, list) or len(pulse) < TX_PULSE_POINTS:
        raise ModelError(f"params: 'tx_pulse' must be a list of at least {TX_PULSE_POINTS} numbers")
    params["tx_pulse"] = [_number(item, f"tx_pulse[{index}]") for index, item in enumerate(pulse)]
    switching = raw.get("tx_switch_a")
    if not isinstance(switching, list) or len(switching) != len(pulse):
        raise ModelError("params: 'tx_switch_a' must be a list as long as 'tx_pulse' (edge block run)")
    params["tx_switch_a"] = [_number(item, f"tx_switch_a[{index}]") for index, item in enumerate(switching)]
    if max(abs(item) for item in params["tx_switch_a"]) > 1.0:
        raise ModelError("params: 'tx_switch_a' holds a current above 1 A")

    return params


def read_params(path):
    try:
        raw = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from error
    return check_params(raw)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

CODE_BITS = {"zp": 6, "zn": 6, "rzn": 6}
TRIM_NAMES = [f"{half}{phase}" for half in ("th", "tl") for phase in range(4)]


def entries(path):
    """Line number and fields of each line of a 'name value ...' file, # comments left out."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, fields


def read_codes(path):
    """zp, zn and rzn of a lane codes file, and its trim codes where given; other lines are parsed and kept.

    A codes file that training writes after a failed trim holds the impedance
    codes alone, so the trim codes are checked only when present.
    """
    codes = {}
    for number, fields in entries(path):
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value'")
        try:
            codes[fields[0]] = float(fields[1])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
    for name, bits in CODE_BITS.items():
        if name not in codes:
            raise ModelError(f"{path}: code '{name}' missing")
        value = codes[name]
        if value != int(value) or not 0 <= value < (1 << bits):
            raise ModelError(f"{path}: code {name}={value:g} out of range")
        codes[name] = int(value)
    for name in TRIM_NAMES:
        if name not in codes:
            continue
        value = codes[name]
        if value != int(value) or not 0 <= value < TRIM_CODES:
            raise ModelError(f"{path}: trim code {name}={value:g} out of range")
        codes[name] = int(value)
    return codes


def worst_offset_mv(params):
    """Comparator offset of the fixed seed with the largest magnitude."""
    return max(params["zq_offset_mv"], key=abs)


def binary_search(keep, bits=6):
    """Largest code for which keep holds, searched from the top bit down as the logic does.

    keep must hold below some code and fail above it. The code found and the
    next one must disagree, else the search ended at a rail and fails.
    """
    code = 0
    for bit in reversed(range(bits)):
        if keep(code | 1 << bit):
            code |= 1 << bit
    if not keep(code) or code == (1 << bits) - 1 or keep(code + 1):
        raise ModelError("calibration: the search ended without a flip")
    return code


def calibrated_codes(params, resistor=200.0):
    """zp, zn and rzn that the impedance calibration settles on.

    The pull-up replica is searched against the external resistor at zqpad,
    then the pull-down replica against the calibrated pull-up at zqmid. A vote
    is 1 when its input is above vdd/2 plus the comparator offset. A bit is kept
    while the replica is too weak, so each search ends on the last code before
    its vote flips. The termination takes the pull-down code.
    """
    vdd = params["vdd"]
    reference = vdd / 2 + worst_offset_mv(params) * 1e-3
    pullup = params["zq_pullup_ohm"]
    pulldown = params["zq_pulldown_ohm"]

    # pull-up: zqpad rises with the code
    zp = binary_search(lambda code: vdd * resistor / (resistor + pullup[code]) <= reference)

    # pull-down: zqmid falls with the code
    zn = binary_search(lambda code: vdd * pulldown[code] / (pullup[zp] + pulldown[code]) > reference)
    return {"zp": zp, "zn": zn, "rzn": zn}
