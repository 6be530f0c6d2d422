# ==============================================================================================
# meas/__init__.py: measurements of the channel's benches
# ==============================================================================================

from meas.common import MeasError, read_wrdata

__all__ = ["MeasError", "read_wrdata"]
