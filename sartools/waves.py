"""Waveform tables written by ngspice and the codes in them."""

import numpy as np


class WaveError(ValueError):
    """A waveform table that is missing, garbled or lacks an event."""


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"can't read {path}: {error}") from error

    if not header or not rows:
        raise WaveError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path} has rows of unequal length")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} holds a non-numeric entry") from error
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path} holds a non-finite entry")

    table = {name.lower(): values[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table[header[0].lower()]) < 0):
        raise WaveError(f"{path} runs backwards in time")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"the table has no column {name}") from None


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, when):
    return np.interp(when, time, signal)


def read_codes(table, bit_names, valid_name, supply, settle=0.5e-9):
    """Codes on the data bits, read just before each fall of the valid line.

    bit_names runs from the most significant bit down. A bit between 10 % and
    90 % of the supply at the reading instant is undecided and fails.
    """
    time = column(table, "time")
    ends = crossings(time, column(table, valid_name), supply / 2, rising=False)
    if ends.size == 0:
        raise WaveError(f"{valid_name} never falls, no code was delivered")

    codes = []
    for end in ends:
        code = 0
        for name in bit_names:
            level = sample(time, column(table, name), end - settle) / supply
            if 0.1 < level < 0.9:
                raise WaveError(f"{name} is undecided ({level:.2f} of the supply) at {end:.4g} s")
            code = 2 * code + int(level >= 0.5)
        codes.append(code)
    return np.array(codes), ends


def mean_power(table, sources, start, stop):
    """Mean power drawn from voltage sources over a window.

    sources maps each current column, i(vname), to its voltage. ngspice counts
    a source's current positive into its plus node, so drawn power is -v*i.
    """
    time = column(table, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"power window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for name, volts in sources.items():
        current = column(table, name)
        window_current = np.concatenate([[sample(time, current, start)], current[inside], [sample(time, current, stop)]])
        total += -volts * np.trapezoid(window_current, window_time)
    return total / (stop - start)


def sampled_deviation(table, node, strobe, supply, start, stop):
    """Worst deviation of a node from its mean over a window, at each fall of a strobe.

    The mean is the time average of the node over the window, and the node is
    read at every fall of the strobe through half the supply inside it.
    """
    time = column(table, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    falls = crossings(time, column(table, strobe), supply / 2, rising=False)
    falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size == 0:
        raise WaveError(f"{strobe} never falls between {start:.4g} and {stop:.4g} s")

    values = column(table, node)
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_values = np.concatenate([[sample(time, values, start)], values[inside], [sample(time, values, stop)]])
    mean = np.trapezoid(window_values, window_time) / (stop - start)
    deviations = sample(time, values, falls) - mean
    worst = int(np.argmax(np.abs(deviations)))
    return deviations[worst], mean, falls.size
