import numpy as np

# HEARTBEAT SHAPE
# Systolic peak and the smaller diastolic wave after the dicrotic notch, as two Gaussians over one beat.
SYSTOLE = (0.20, 0.07, 1.0)    # centre, width (share of a beat), height
DIASTOLE = (0.45, 0.10, 0.45)


def _beat_raw(phase):
    phase = np.mod(phase, 1.0)
    total = 0.0
    for centre, width, height in (SYSTOLE, DIASTOLE):
        for wrap in (-1.0, 0.0, 1.0):
            total = total + height * np.exp(-0.5 * ((phase - centre + wrap) / width) ** 2)
    return total


_GRID = _beat_raw(np.linspace(0.0, 1.0, 4001))
_LOW, _HIGH = float(_GRID.min()), float(_GRID.max())


def beat(phase):
    """Pulse over a beat's phase (in beats), 0 at its lowest and 1 at the systolic peak."""
    return (_beat_raw(phase) - _LOW) / (_HIGH - _LOW)


def photocurrent(level, perfusion, phase):
    """Light falls at systole: i = level*(1 - perfusion*beat(phase)); perfusion is the pulse's peak-to-peak
    share of the level."""
    return np.asarray(level) * (1.0 - np.asarray(perfusion) * beat(phase))

