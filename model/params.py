import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class ParamError(Exception):
    """A parameter file that cannot be used, with the file and key it concerns."""


@dataclass(frozen=True)
class Params:
    corner: str
    full_scale_a: float                # top of the input range
    dark_level_v: float                # vout in the dark at code 32
    transresistance_ohm: float         # dV/dI in the dark at code 32
    nonlinearity: tuple                # a2, a3, ... of vout = VD + RT*u*(1 + a2*x + a3*x^2 + ...), x = u/IFS
    dac_lsb_a: float                   # mean step of the DAC's current, (I(63) - I(0))/63
    dac_bow_a: float                   # quadratic term of the DAC's current against code
    dac_half_a: float                  # half cell's current
    vref_v: float
    pole_hz: float                     # real pole of the transfer
    pair_hz: float                     # natural frequency of its complex pole pair
    pair_q: float
    fall_slew_v_s: float               # fastest fall of vout: the follower's sink into its loads
    noise_white_a_rthz: float          # input-referred current noise, white part
    noise_corner_hz: float             # 1/f corner of the input-referred noise
    supply_numerator: tuple            # b0, b1, ... of vout/vdd in powers of jf/supply_reference_hz
    supply_denominator: tuple          # 1, a1, ... likewise
    supply_reference_hz: float
    supply_max_hz: float               # top of the fitted range; the coupling is held above it
    comparator_offset_sigma_v: float


_LISTS = {"nonlinearity", "supply_numerator", "supply_denominator"}
_POSITIVE = {"full_scale_a", "transresistance_ohm", "dac_lsb_a", "dac_half_a", "pole_hz", "pair_hz", "pair_q",
             "fall_slew_v_s", "noise_white_a_rthz", "supply_reference_hz", "supply_max_hz"}
_NOT_NEGATIVE = {"noise_corner_hz", "comparator_offset_sigma_v"}


def _number(origin, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{origin}: key '{key}' is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{origin}: key '{key}' is not finite ({value})")
    return value


def from_dict(data, origin="parameters"):
    """Params from a mapping, every key checked; `origin` names the source in messages."""
    if not isinstance(data, dict):
        raise ParamError(f"{origin}: expected an object of parameters, found {type(data).__name__}")
    values = {}
    for field in fields(Params):
        key = field.name
        if key not in data:
            raise ParamError(f"{origin}: key '{key}' is missing")
        value = data[key]
        if key == "corner":
            if not isinstance(value, str) or not value:
                raise ParamError(f"{origin}: key 'corner' is {value!r}, not a corner name")
        elif key in _LISTS:
            if not isinstance(value, (list, tuple)) or not value:
                raise ParamError(f"{origin}: key '{key}' is {value!r}, not a list of numbers")
            value = tuple(_number(origin, f"{key}[{k}]", v) for k, v in enumerate(value))
        else:
            value = _number(origin, key, value)
            if key in _POSITIVE and not value > 0:
                raise ParamError(f"{origin}: key '{key}' is {value}, it must be positive")
            if key in _NOT_NEGATIVE and value < 0:
                raise ParamError(f"{origin}: key '{key}' is {value}, it must not be negative")
        values[key] = value
    if values["supply_denominator"][0] != 1.0:
        raise ParamError(f"{origin}: key 'supply_denominator' must start with 1, not "
                         f"{values['supply_denominator'][0]}")
    return Params(**values)


def load(path):
    """Params from a JSON file; a missing, garbled or incomplete file raises ParamError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamError(f"{path}: no such parameter file") from None
    except OSError as err:
        raise ParamError(f"{path}: unreadable parameter file ({err})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParamError(f"{path}: not valid JSON ({err})") from None
    return from_dict(data, str(path))


def save(params, path, notes=None):
    """Write params as JSON; `notes` (a mapping) goes beside them under 'notes' and is not read back."""
    data = {key: list(v) if isinstance(v, tuple) else v for key, v in asdict(params).items()}
    if notes:
        data["notes"] = dict(notes)
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
