"""ngspice writes a vector as v(NAME) or i(NAME) by its type, or bare when it has none. Names match
case-insensitively. A request for v(NAME) never takes i(NAME) and the reverse, and a bare name takes either
but must be unique. The post scripts ask for voltages as v(NAME), so that a source current i(vdd) is never
read as the node vdd."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from meas import MeasError


class RawError(MeasError):
    """A raw file that cannot be read, or lacks what a measurement needs."""


_WRAPPED = re.compile(r"^([vi])\((.+)\)$")


def split_name(name):
    """'V(Vout)' -> ('v', 'vout'); 'time' -> (None, 'time')."""
    name = name.strip().lower()
    m = _WRAPPED.match(name)
    return (m.group(1), m.group(2)) if m else (None, name)


def match_name(wanted, available):
    """The one name in `available` that `wanted` means."""
    exact = [a for a in available if a.strip().lower() == wanted.strip().lower()]
    if len(exact) == 1:
        return exact[0]
    kind, base = split_name(wanted)
    found = []
    for a in available:
        a_kind, a_base = split_name(a)
        if a_base == base and (kind is None or a_kind is None or a_kind == kind):
            found.append(a)
    if len(found) == 1:
        return found[0]
    if not found:
        raise RawError(f"vector '{wanted}' not found; the file holds {', '.join(available)}")
    raise RawError(f"vector '{wanted}' is ambiguous: {', '.join(found)}; ask for one by its full name")


def read_raw(path, names, min_points=2, complex_ok=False):
    """{requested name: array} of a raw file with exactly one plot of finite vectors: float64, or complex128
    where complex_ok (a small-signal sweep). Without complex_ok, a complex vector with no imaginary part (an AC
    sweep's frequency) reads as real."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: empty raw file")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.plots
    except Exception as err:  # spicelib raises many types for a bad file
        raise RawError(f"{path}: unreadable raw file ({type(err).__name__}: {err})") from err
    if not plots:
        raise RawError(f"{path}: no plot with data (truncated or garbled header)")
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots in the file, expected one")
    plot = plots[0]
    available = list(plot.get_trace_names())
    out = {}
    for name in names:
        try:
            key = match_name(name, available)
        except RawError as err:
            raise RawError(f"{path}: {err}") from None
        try:
            wave = np.asarray(plot.get_wave(key))
        except Exception as err:
            raise RawError(f"{path}: vector '{key}' unreadable ({type(err).__name__}: {err})") from err
        if np.iscomplexobj(wave) and not complex_ok:
            if np.any(wave.imag != 0):
                raise RawError(f"{path}: vector '{key}' is complex; a real record is expected")
            wave = wave.real
        wave = wave.astype(np.complex128 if np.iscomplexobj(wave) else np.float64)
        if wave.size < min_points:
            raise RawError(f"{path}: vector '{key}' has {wave.size} points, at least {min_points} needed")
        bad = ~np.isfinite(wave)
        if bad.any():
            raise RawError(f"{path}: vector '{key}' is not finite at point {int(np.argmax(bad))}")
        out[name] = wave
    return out


def check_time(t):
    """Refuse a time axis that runs backwards or spans no time."""
    if np.any(np.diff(t) < 0):
        raise RawError("time axis is not increasing")
    if not t[-1] > t[0]:
        raise RawError("time axis spans no time")
    return t

