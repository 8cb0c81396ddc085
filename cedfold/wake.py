"""Wake-up from power-down."""
import numpy as np

from cedfold.waveform import MeasurementError


def wake_figures(releases, codes, settled_count=3, bound_lsb=2.0):
    """Worst delay from a power-down release to a valid code within bound of the settled code, and worst first-code error."""
    releases = np.sort(np.atleast_1d(np.asarray(releases, dtype=float)))
    if releases.size == 0:
        raise MeasurementError("power-down is never released")

    # Codes flagged between each release and the next
    ends = np.append(releases[1:], np.inf)
    windows = [[(time, code) for time, code in codes if start < time < end] for start, end in zip(releases, ends)]
    for start, window in zip(releases, windows):
        if not window:
            raise MeasurementError(f"no valid code after the release at {start * 1e9:.1f} ns")

    # The settled code comes from the codes after each release's first
    later = [code for window in windows for _, code in window[1:]]
    if len(later) < settled_count:
        raise MeasurementError(f"{len(later)} valid codes after the first ones, too few to tell the settled code")
    settled = float(np.median(later[-settled_count:]))

    # Judge each release
    first_codes, wakes, first_delays = [], [], []
    for start, window in zip(releases, windows):
        within = [time for time, code in window if abs(code - settled) <= bound_lsb]
        if not within:
            raise MeasurementError(
                f"no valid code within {bound_lsb:g} LSB of the settled code {settled:g} "
                f"after the release at {start * 1e9:.1f} ns (codes {[code for _, code in window]})"
            )
        first_codes.append(window[0][1])
        first_delays.append((window[0][0] - start) * 1e6)
        wakes.append((within[0] - start) * 1e6)
    return {
        "wake_us": max(wakes),
        "first_err_lsb": max(abs(code - settled) for code in first_codes),
        "settled_code": settled,
        "first_valid_us": max(first_delays),
        "first_codes": first_codes,
        "release_wake_us": wakes,
    }
