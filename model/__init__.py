# ---------------------------------------------------------------------------
# __init__.py  behavioural model of the active bridge
# ---------------------------------------------------------------------------

from .rect_model import (NOMINAL, OperatingPoint, Parameters, knee_margin_codes, late, operating_point,
                         searched_code, slope_mv_per_ns, sweep, turnoff_error_ns, zero_code)

__all__ = ["NOMINAL", "OperatingPoint", "Parameters", "knee_margin_codes", "late", "operating_point",
           "searched_code", "slope_mv_per_ns", "sweep", "turnoff_error_ns", "zero_code"]
