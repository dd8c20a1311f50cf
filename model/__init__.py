# Array model of the pixel

from .countloss import count_loss, count_rate, pixel_count_rate
from .deadtime import ParameterError, Pixel

__all__ = ["ParameterError", "Pixel", "count_loss", "count_rate", "pixel_count_rate"]
