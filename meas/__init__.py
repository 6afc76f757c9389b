class MeasError(Exception):
    """A record that cannot be measured, so no figure is printed from it."""
