import math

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


# COMPRESSED RECORD FOR THE MODEL BENCH
# One sweep of the level from 2 to 18 uA and back in 1 ms, with five beats of 2 % perfusion: the beat rate
# (5 kHz) and the level's rate stay about two decades below the front end's bandwidth.
BENCH_PERIOD = 1e-3
BENCH_BEATS = 5
BENCH_PERFUSION = 0.02
BENCH_LOW, BENCH_HIGH = 2e-6, 18e-6


def bench_record(step):
    """(time, photocurrent) of the compressed record on an even grid of `step` seconds."""
    points = int(round(BENCH_PERIOD / step))
    time = np.arange(points + 1) * (BENCH_PERIOD / points)
    middle, swing = (BENCH_HIGH + BENCH_LOW) / 2, (BENCH_HIGH - BENCH_LOW) / 2
    level = middle - swing * np.cos(2 * math.pi * time / BENCH_PERIOD)
    return time, photocurrent(level, BENCH_PERFUSION, BENCH_BEATS * time / BENCH_PERIOD)
