"""Clock edges"""

import numpy as np


def rising(time, values, level):
    """Interpolated times where values rise through level."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
