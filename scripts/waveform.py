"""Reading ngspice wrdata files and the cycle-by-cycle figures of the converter benches."""

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not header or not rows:
        raise WaveformError(f"{path}: empty waveform file")
    names = [name.lower() for name in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value that is not finite")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return columns


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def window(time, start, stop):
    return (time >= start) & (time < stop)


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with the ends interpolated."""
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.trapezoid(v, t))


def clock_edges(columns, vdd):
    edges = crossings(columns["time"], columns["v(clk)"], vdd / 2)
    if len(edges) == 0:
        raise WaveformError("no rising clock edge")
    return edges


def efficiency(columns, start, stop):
    """Energy into C_DD over the energy leaving the electrode, between two instants.

    Both come from integrated currents through the 0 V meters in series with C_DD (vcdd) and
    with the electrode (velec): one cycle moves VOUT by less than the solver's tolerance."""
    time = columns["time"]
    energy_out = integral(time, columns["v(vout)"] * columns["i(vcdd)"], start, stop)
    energy_in = integral(time, columns["v(vin)"] * columns["i(velec)"], start, stop)
    if energy_in <= 0:
        raise WaveformError("no energy left the electrode")
    return energy_out, energy_in, energy_out / energy_in


def input_impedance(columns, start, stop):
    """Mean VIN over the mean inductor current, the impedance the electrode sees."""
    time = columns["time"]
    span = stop - start
    current = integral(time, columns["i(lind)"], start, stop) / span
    voltage = integral(time, columns["v(vin)"], start, stop) / span
    if current <= 0:
        raise WaveformError("no mean input current")
    return voltage / current


def turnoff(columns, start, stop):
    """Peak inductor current and the current where P0's gate rises past VOUT - 0.45 V.

    Returns (peak, current at turn-off, turn-off time) for the first P0 pulse in the window,
    or None when P0 did not conduct there."""
    time = columns["time"]
    inside = window(time, start, stop)
    gate = columns["v(xdut.xhigh.g)"][inside] - columns["v(vout)"][inside]
    t = time[inside]
    falls = crossings(t, gate, -0.45, rising=False)
    if len(falls) == 0:
        return None
    rises = crossings(t, gate, -0.45, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        return None
    peak = float(np.max(np.abs(columns["i(lind)"][inside])))
    current = at(time, columns["i(lind)"], rises[0])
    return peak, current, float(rises[0])


def code(columns, instant, vdd):
    """The latched t2 code at an instant."""
    value = 0
    for bit in range(6):
        if at(columns["time"], columns[f"v(xdut.c_{bit})"], instant) > vdd / 2:
            value |= 1 << bit
    return value


def bit_changes(codes):
    """Bits that differ between successive codes, summed."""
    return sum(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))


def lowest(columns, name, start, stop):
    inside = window(columns["time"], start, stop)
    return float(np.min(columns[name][inside]))


def above_vout(columns, start, stop):
    """Largest LX - VOUT within the window."""
    inside = window(columns["time"], start, stop)
    return float(np.max(columns["v(lx)"][inside] - columns["v(vout)"][inside]))


def overshoot(columns, start, stop, margin):
    """LX peak and the time that LX spends above VOUT + margin within the window."""
    time = columns["time"]
    inside = window(time, start, stop)
    lx = columns["v(lx)"][inside]
    excess = lx - columns["v(vout)"][inside] - margin
    t = time[inside]
    high = excess > 0
    duration = float(np.sum(np.diff(t)[high[:-1] & high[1:]]))
    return float(np.max(lx)), duration
