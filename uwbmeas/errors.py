# ==============================================================================
# errors.py    Measurement errors shared by the bench scripts
# ==============================================================================


class MeasureError(Exception):
    pass
