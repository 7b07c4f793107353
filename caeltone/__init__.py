# ----------------------------------------------------------------------------
# __init__.py      Caeltone measurement package
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    """A raw file or window that no figure can be taken from."""
