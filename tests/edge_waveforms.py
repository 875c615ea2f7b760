import numpy as np

FS = 13e6
TS = 1 / FS
VDD = 1.8
CLOCK_RAMP = 1e-9
DRIVE_RAMP = 0.2e-9


def clock_falls(cycles):
    """Times at which the deck's clock (pulse from ts/2, 1 ns ramps) crosses vdd/2 falling."""
    return (np.arange(cycles) + 1) * TS + CLOCK_RAMP / 2


def clock_corners(cycles):
    times, levels = [0.0], [0.0]
    for k in range(cycles):
        times += [k * TS + TS / 2, k * TS + TS / 2 + CLOCK_RAMP, (k + 1) * TS, (k + 1) * TS + CLOCK_RAMP]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(levels)


def drive_edges(bits, rise_delay, fall_delay, deviation=0.0):
    """Edge times of a drive that takes bits[k] after the clock's k-th falling edge.

    The n-th edge of each direction is moved by +deviation for even n and -deviation for odd n.
    Returns the first level and the edge times.
    """
    falls = clock_falls(len(bits))
    edges, count = [], {1: 0, 0: 0}
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            new = int(bits[k])
            sign = 1 if count[new] % 2 == 0 else -1
            count[new] += 1
            edges.append(falls[k] + (rise_delay if new else fall_delay) + sign * deviation)
    return int(bits[0]), np.array(edges)


def drive_corners(first, edges, end):
    times, levels, level = [0.0], [VDD * first], VDD * first
    for edge in edges:
        times += [edge - DRIVE_RAMP / 2, edge + DRIVE_RAMP / 2]
        levels += [level, VDD - level]
        level = VDD - level
    times.append(end)
    levels.append(level)
    return np.array(times), np.array(levels)


def waveforms(cycles, drives):
    """Clock and drive waveforms on one shared time axis; drives holds (first level, edge times)."""
    end = (cycles + 1) * TS
    clock = clock_corners(cycles)
    shapes = [drive_corners(first, edges, end) for first, edges in drives]
    time = np.unique(np.concatenate([clock[0]] + [shape[0] for shape in shapes] + [[end]]))
    return time, np.interp(time, *clock), [np.interp(time, *shape) for shape in shapes]


def write_edges(path, time, clock, drives, digits=12):
    """wrdata's layout; ngspice writes 8 digits after the point unless numdgt is set."""
    columns = []
    for wave in [clock] + list(drives):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt=f"% .{digits}e")
