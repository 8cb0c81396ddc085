"""Output codes of the converter, read at the valid strobe."""
import numpy as np

from cedfold.waveform import MeasurementError, column, crossings

BITS = [f"code{bit}" for bit in range(7, -1, -1)]
LSB = 1.2 / 256
FULL_SCALE = 0.6


def codes_at(table, vdd, instants, bits=BITS):
    """The code on the bus at each instant; every bit must sit near a rail there."""
    time = column(table, "time")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no instant to read a code at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a code is read outside the record")
    levels = np.array([np.interp(instants, time, column(table, name)) for name in bits])
    high, low = levels > 0.8 * vdd, levels < 0.2 * vdd
    if not np.all(high | low):
        raise MeasurementError("a code bit is between the rails where the code is read")
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    return [int(value) for value in weights @ high.astype(int)]


def read_codes(table, vdd, bits=BITS, valid="valid"):
    """(time, code) for each rising edge of valid; every bit must sit near a rail there."""
    time = column(table, "time")
    strobe = column(table, valid)
    edges = crossings(time, strobe, vdd / 2, +1)
    if edges.size == 0:
        raise MeasurementError("the converter flagged no valid code")
    return list(zip((float(edge) for edge in edges), codes_at(table, vdd, edges, bits)))


def ideal_code(volts):
    """The ideal code of a differential input, as a real number (transition midpoints at integers)."""
    return (np.asarray(volts, dtype=float) + FULL_SCALE) / LSB - 0.5
