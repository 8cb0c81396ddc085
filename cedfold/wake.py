"""Wake-up from power-down."""
import numpy as np

from cedfold.waveform import MeasurementError


def wake_figures(release, codes, settled_count=3, bound_lsb=2.0):
    """Time from release to the first valid code within bound of the settled code, and that first code's error."""
    after = [(time, code) for time, code in codes if time > release]
    if len(after) < settled_count + 1:
        raise MeasurementError(f"{len(after)} valid codes after release, too few to tell the settled code")
    settled = float(np.median([code for _, code in after[-settled_count:]]))
    first_error = abs(after[0][1] - settled)
    within = [time for time, code in after if abs(code - settled) <= bound_lsb]
    return {
        "wake_us": (within[0] - release) * 1e6,
        "first_err_lsb": first_error,
        "settled_code": settled,
        "first_valid_us": (after[0][0] - release) * 1e6,
    }
