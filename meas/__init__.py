"""Measurement code of the photocurrent front end's benches.

raw  reads an ngspice raw file (binary or ascii) into named vectors.
fit  holds the figures' equations: best-fit line, sine fit, window mean,
     settling time and threshold crossings.
post_*.py are the benches' post scripts; each prints `name = number` lines.
"""


class MeasError(Exception):
    """A record that cannot be measured: the figure it would give is not trusted."""
