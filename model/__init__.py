# Array model of the pixel

from . import countloss, pileup, skew
from .countloss import count_loss, count_rate, pixel_count_rate
from .deadtime import ParameterError, Pixel
from .runlog import read_pixel

__all__ = ["ParameterError", "Pixel", "count_loss", "count_rate", "countloss", "pileup", "pixel_count_rate",
           "read_pixel", "skew"]
