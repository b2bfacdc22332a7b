from .wave import MeasError, Wave, read_params, read_wrdata
from .thd import ThdResult, thd
from .settle import SettleResult, settle
from .polefit import AcData, PoleFit, polefit, read_ac

__all__ = [
    "MeasError",
    "Wave",
    "read_params",
    "read_wrdata",
    "ThdResult",
    "thd",
    "SettleResult",
    "settle",
    "AcData",
    "PoleFit",
    "polefit",
    "read_ac",
]
