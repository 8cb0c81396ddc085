"""Held samples read at fixed instants after each sampling edge."""
import numpy as np

from cedfold.waveform import MeasurementError, crossings, value_at


def sampling_edges(time, clock, vdd):
    """Falling 50% crossings of the sample clock."""
    return crossings(time, clock, vdd / 2, -1)


def held_samples(time, value, edges, delay, count, skip=0):
    """`count` values read `delay` after the sampling edges, from edge number `skip` on."""
    if delay <= 0:
        raise MeasurementError("a held value is read after its edge")
    chosen = np.asarray(edges)[skip:skip + count]
    if chosen.size < count:
        raise MeasurementError(f"{chosen.size} sampling edges where {count} are needed")
    if np.any(np.diff(chosen) <= delay):
        raise MeasurementError("the next edge comes before the read instant")
    return value_at(time, value, chosen + delay)
