"""DC transfer against a straight line."""
import numpy as np

from cedfold.codes import ideal_code
from cedfold.waveform import MeasurementError


def fit(volts, codes):
    """Worst code error in LSB after a least-squares gain and offset fit, with the offset and gain error."""
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.shape != codes.shape or volts.size < 3:
        raise MeasurementError(f"{volts.size} levels and {codes.size} codes: a fit needs three or more pairs")
    ideal = ideal_code(volts)
    gain, offset = np.polyfit(ideal, codes, 1)
    error = codes - (gain * ideal + offset)
    middle = ideal_code(0.0)
    return {
        "max_err_lsb": float(np.max(np.abs(error))),
        "offset_lsb": float(gain * middle + offset - middle),
        "gain_err_pct": float((gain - 1) * 100),
        "errors_lsb": error,
    }
