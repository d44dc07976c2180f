"""Parameter file of the model: the figures of the block runs, as JSON."""
import json
import math
from pathlib import Path

# name: (kind, description)
SCHEMA = {
    "corner": (str, "corner name"),
    "temp_c": (float, "temperature"),
    "vref_v": (float, "VREF at gt_bias"),
    "codes": (list, "DAC codes of the operating points (tail_op)"),
    "tail_a": (list, "I_T, the current of L_e, at each code (tail_op)"),
    "target_v": (list, "VR - VD at each code (tail_op)"),
    "collector_emitter_v": (list, "V(C1) - V(X) at each code (tail_op)"),
    "ring_codes": (list, "codes of the ring-mode runs (ring_ac)"),
    "ring_freq_hz": (list, "frequencies of the ring-mode runs"),
    "ring_loop": (list, "ring-mode loop gain, [re, im] at each frequency, for each ring code (ring_ac)"),
    "ring_tank": (list, "collector impedance with the loop open, Z_closed (1 - T), for each ring code (ring_ac)"),
    "ring_coupling": (list, "V(B2) / V(C1) in the ring mode, for each ring code (ring_ac)"),
    "combiner_code": (int, "code of the combiner run"),
    "combiner_freq_hz": (list, "frequencies of the combiner run"),
    "combiner_load": (list, "impedance of the load at X without the core, [re, im] (combiner_ac)"),
    "combiner_core": (list, "small-signal impedance of the core's emitters at X, [re, im] (combiner_ac)"),
    "output_transfer": (list, "V(load) / V(X), [re, im] (combiner_ac)"),
    "unit_vbe_v": (list, "base-emitter voltages of the unit's I-V (unit_dc)"),
    "unit_collector_a": (list, "collector currents of the unit's I-V (unit_dc)"),
    "unit_current_a": (float, "the unit's share of a stage at the reset code"),
    "unit_freq_hz": (list, "frequencies of the unit's Y-parameters (unit_ac)"),
    "unit_y11": (list, "y11 of one unit, [re, im] (unit_ac)"),
    "unit_y21": (list, "y21 of one unit, [re, im] (unit_ac)"),
    "unit_y12": (list, "y12 of one unit, [re, im] (unit_ac)"),
    "unit_y22": (list, "y22 of one unit, [re, im] (unit_ac)"),
    "detector_swing_v": (list, "mean collector amplitudes of the detector runs (detector_tran)"),
    "detector_difference_v": (list, "DET - REP at each amplitude (detector_tran)"),
    "detector_target_v": (list, "VR - VD in each detector run (detector_tran)"),
    "tank_inductance_h": (float, "L_d, read from the coil netlist"),
}


class ParameterError(ValueError):
    pass


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name}: {value!r} is not a finite number")
    return float(value)


def _check(name, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise ParameterError(f"parameter {name}: expected a name")
        return
    if kind in (float, int):
        number = _finite(value, name)
        if kind is int and number != int(number):
            raise ParameterError(f"parameter {name}: {value!r} is not an integer")
        return
    if not isinstance(value, list) or not value:
        raise ParameterError(f"parameter {name}: expected a non-empty list")
    flat = [value]
    while flat:
        item = flat.pop()
        if isinstance(item, list):
            flat.extend(item)
        else:
            _finite(item, name)


def validate(data):
    if not isinstance(data, dict):
        raise ParameterError("the parameter file does not hold an object")
    missing = [name for name in SCHEMA if name not in data]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    for name, (kind, _) in SCHEMA.items():
        _check(name, data[name], kind)
    lengths = {
        "codes": ("tail_a", "target_v", "collector_emitter_v"),
        "combiner_freq_hz": ("combiner_load", "combiner_core", "output_transfer"),
        "unit_vbe_v": ("unit_collector_a",),
        "unit_freq_hz": ("unit_y11", "unit_y21", "unit_y12", "unit_y22"),
        "detector_swing_v": ("detector_difference_v", "detector_target_v"),
    }
    for reference, names in lengths.items():
        for name in names:
            if len(data[name]) != len(data[reference]):
                raise ParameterError(f"{name}: {len(data[name])} values against {len(data[reference])} of {reference}")
    for name in ("ring_loop", "ring_tank", "ring_coupling"):
        if len(data[name]) != len(data["ring_codes"]):
            raise ParameterError(f"{name} must hold one sweep per ring code")
        for sweep in data[name]:
            if len(sweep) != len(data["ring_freq_hz"]):
                raise ParameterError(f"{name}: a sweep's length differs from ring_freq_hz")
    for name in ("ring_loop", "ring_tank", "ring_coupling", "combiner_load", "combiner_core", "output_transfer",
                 "unit_y11", "unit_y21", "unit_y12", "unit_y22"):
        sweeps = data[name] if name.startswith("ring") else [data[name]]
        for sweep in sweeps:
            if any(not isinstance(pair, list) or len(pair) != 2 for pair in sweep):
                raise ParameterError(f"{name}: expected [re, im] pairs")
    return data


def load(path):
    """The parameters of one corner; a missing, garbled or incomplete file raises ParameterError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    return validate(data)


def save(path, data):
    validate(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
