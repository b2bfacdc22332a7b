from .wave import MeasError, Wave, read_params, read_wrdata
from .thd import ThdResult, thd
from .settle import SettleResult, settle

__all__ = [
    "MeasError",
    "Wave",
    "read_params",
    "read_wrdata",
    "ThdResult",
    "thd",
    "SettleResult",
    "settle",
]
