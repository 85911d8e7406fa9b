# Clock waveform measures

from pathlib import Path

import numpy as np

PAIRS = ("01", "12", "23", "30")


class MeasureError(Exception):
    pass


# Waveform tables

def read_table(path, names, axis="time", until=None):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Reject a last line without its newline, because a file cut inside a
    # number still parses as a shorter number.
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path} ends in a partial line")

    # split non-blank lines into fields
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # check the header
    header = [name.lower() for name in rows[0][1]]
    if header[0] != axis:
        raise MeasureError(f"{path} does not begin with a {axis} column")
    wanted = [axis, *names]
    missing = [name for name in wanted if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # parse every row
    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} does not parse") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        data.append(values)
    if len(data) < 2:
        raise MeasureError(f"{path} has fewer than two rows")
    table = np.array(data)

    # check the time or frequency axis
    step = np.diff(table[:, 0])
    if np.any(step <= 0):
        number = rows[1 + int(np.argmax(step <= 0)) + 1][0]
        raise MeasureError(f"{path} line {number}: {axis} does not increase")

    # A run cut short still parses, so hold its end against the end of the measuring window.
    if until is not None and table[-1, 0] < until * (1 - 1e-9):
        raise MeasureError(f"{path} ends at {axis} {table[-1, 0]:.6g}, before the measuring window ends at {until:.6g}")

    return {name: table[:, header.index(name.lower())].copy() for name in wanted}


# Crossings

def crossings(time, value, level, edge):
    time = np.asarray(time, dtype=float)
    offset = np.asarray(value, dtype=float) - level
    above = offset >= 0
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return np.array([_root(time, offset, i) for i in index])


def _root(time, offset, i):
    start, stop = time[i], time[i + 1]
    linear = start + (stop - start) * offset[i] / (offset[i] - offset[i + 1])
    if i == 0 or i + 2 >= len(time):
        return linear

    # fit a cubic through the four nearest points
    span = slice(i - 1, i + 3)
    x = (time[span] - start) / (stop - start)
    coefficients = np.linalg.solve(np.vander(x, 4), offset[span])

    # bisect on the bracketing interval
    low, high = 0.0, 1.0
    sign = np.sign(offset[i])
    for _ in range(48):
        middle = 0.5 * (low + high)
        if np.sign(np.polyval(coefficients, middle)) == sign:
            low = middle
        else:
            high = middle
    return start + (stop - start) * 0.5 * (low + high)


def _inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# Averages and levels

def _check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")


def cycle_mean(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def _plateaus(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    _check_window(time, start, stop)

    # Resample on an even grid before taking percentiles, because ngspice crowds
    # its timepoints on the edges and the raw samples would pull both levels inward.
    grid = np.linspace(start, stop, 20001)
    level = np.interp(grid, time, value)
    return float(np.percentile(level, 5)), float(np.percentile(level, 95))


def swing(time, value, start, stop):
    low, high = _plateaus(time, value, start, stop)
    return high - low


def edge_time(time, value, start, stop):
    low, high = _plateaus(time, value, start, stop)
    if high <= low:
        raise MeasureError("waveform is flat in the window")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)

    # pair each edge's first and second level
    rise = _transitions(crossings(time, value, lower, "rise"), crossings(time, value, upper, "rise"), start, stop)
    fall = _transitions(crossings(time, value, upper, "fall"), crossings(time, value, lower, "fall"), start, stop)
    if not rise or not fall:
        raise MeasureError("no complete rising and falling edge in the window")
    return max(float(np.mean(rise)), float(np.mean(fall)))


def _transitions(begins, ends, start, stop):
    durations = []
    for j, begin in enumerate(begins):
        later = ends[ends > begin]
        if begin < start or not len(later) or later[0] > stop:
            continue
        if j + 1 < len(begins) and begins[j + 1] < later[0]:
            continue
        durations.append(later[0] - begin)
    return durations


def worst(values, target):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=lambda value: abs(value - target))


# Four-phase timing

def phase_figures(time, clocks, frequency, start, stop):
    if len(clocks) != 4:
        raise MeasureError(f"expected four clocks, got {len(clocks)}")
    degrees = 360.0 * frequency

    # find the edges of every output in the window
    rises, falls = [], []
    for k, clock in enumerate(clocks):
        rise = _inside(crossings(time, clock, 0.0, "rise"), start, stop)
        fall = _inside(crossings(time, clock, 0.0, "fall"), start, stop)
        if len(rise) + len(fall) < 2:
            raise MeasureError(f"output {k} has fewer than two crossings in the window")
        rises.append(rise)
        falls.append(fall)

    # chain the four outputs cycle by cycle
    fall_spacing = _cycles(falls) * degrees
    rise_spacing = _cycles(rises) * degrees
    if not len(fall_spacing) or not len(rise_spacing):
        raise MeasureError("no complete cycle of the four outputs in the window")

    # check toggling and order
    periods = (stop - start) * frequency
    toggles = all(abs(len(fall) - periods) <= 1 for fall in falls)
    ordered = bool(np.all((fall_spacing >= 45) & (fall_spacing <= 135)))

    return {
        "adjacent_deg": [float(x) for x in np.concatenate((fall_spacing.ravel(), rise_spacing.ravel()))],
        "spacing_deg": {pair: float(np.mean(fall_spacing[:, j])) for j, pair in enumerate(PAIRS)},
        "duty_pct": [_duty(rise, fall) for rise, fall in zip(rises, falls)],
        "function_ok": int(toggles and ordered),
    }


def _cycles(edges):
    # Take each output's next edge after the previous output's, so that outputs
    # out of order show up as spacings near 270 degrees rather than being matched.
    spacings = []
    for first in edges[0]:
        chain = [first]
        for k in (1, 2, 3, 0):
            later = edges[k][edges[k] > chain[-1]]
            if not len(later):
                break
            chain.append(later[0])
        if len(chain) == 5:
            spacings.append(np.diff(chain))
    return np.array(spacings).reshape(-1, 4)


def _duty(rise, fall):
    ratios = []
    for begin, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > begin) & (fall < end)]
        if len(inside) == 1:
            ratios.append((inside[0] - begin) / (end - begin))
    if not ratios:
        raise MeasureError("no complete period to take a duty cycle from")
    return 100.0 * float(np.mean(ratios))


# Wake-up

def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def _phase(edges, marks, frequency):
    index = np.clip(np.searchsorted(marks, edges, side="right") - 1, 0, None)
    return ((edges - marks[index]) * frequency * 360.0) % 360.0


def edge_drift(time, clocks, reference, frequency, start, stop):
    # largest change of any output's sampling-edge phase from its first to its last cycle
    time = np.asarray(time, dtype=float)
    _check_signal(time, reference, "reference")
    _check_window(time, start, stop)
    marks = crossings(time, reference, 0.0, "fall")
    if not len(marks) or marks[0] > start:
        raise MeasureError("reference has no falling crossing before the window")

    drift = 0.0
    for k, clock in enumerate(clocks):
        _check_signal(time, clock, f"output {k}")
        edges = _inside(crossings(time, clock, 0.0, "fall"), start, stop)
        if len(edges) < 2:
            raise MeasureError(f"output {k} has fewer than two falling crossings in the window")
        phase = _phase(edges, marks, frequency)
        drift = max(drift, abs(float(_wrap(phase[-1] - phase[0]))))
    return drift


def edge_phase(time, clock, reference, frequency, start, stop):
    """Circular mean of an output's sampling-edge phase after the reference's falling crossing, in degrees."""
    time = np.asarray(time, dtype=float)
    _check_signal(time, reference, "reference")
    _check_signal(time, clock, "output")
    _check_window(time, start, stop)
    marks = crossings(time, reference, 0.0, "fall")
    if not len(marks) or marks[0] > start:
        raise MeasureError("reference has no falling crossing before the window")
    edges = _inside(crossings(time, clock, 0.0, "fall"), start, stop)
    if len(edges) < 2:
        raise MeasureError("output has fewer than two falling crossings in the window")
    angle = np.radians(_phase(edges, marks, frequency))
    return float(np.degrees(np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))) % 360.0)


def settling_error(time, clock, marks, frequency, pd_fall, name, final=None):
    """Sampling edges after wake and each edge's phase error against the final phase, in degrees.

    Without a final phase, the circular mean of the last four cycles stands in for it.
    """
    _check_signal(time, clock, name)
    edges = crossings(time, clock, 0.0, "fall")
    edges = edges[edges >= pd_fall]
    if len(edges) < 4:
        raise MeasureError(f"{name} has fewer than four falling crossings after wake")

    phase = _phase(edges, marks, frequency)
    if final is None:
        final = (phase[-1] + np.mean(_wrap(phase[-4:] - phase[-1]))) % 360.0
    return edges, _wrap(phase - final)


def _lock_list(lock, count):
    if lock is None:
        return [None] * count
    lock = [float(value) for value in lock]
    if len(lock) != count or not all(np.isfinite(lock)):
        raise MeasureError(f"the lock holds {len(lock)} phases for {count} outputs, or one that is not finite")
    return lock


def lock_phases(time, clocks, reference, frequency, start, stop):
    """Sampling-edge phase of every output over a running window, the lock that a wake is judged against."""
    return [edge_phase(time, clock, reference, frequency, start, stop) for clock in clocks]


def lock_error(time, clocks, reference, frequency, lock, start, stop):
    """Each output's sampling-edge phase over a window minus its lock phase, wrapped, in degrees."""
    lock = _lock_list(lock, len(clocks))
    return [float(_wrap(edge_phase(time, clock, reference, frequency, start, stop) - final))
            for clock, final in zip(clocks, lock)]


def spacing_change(errors):
    """Largest change of adjacent spacing, CK0 to CK90 and so on, for the outputs' phase errors."""
    if len(errors) != 4:
        raise MeasureError(f"{len(errors)} phase errors, expected 4")
    return max(abs(float(_wrap(errors[(k + 1) % 4] - errors[k]))) for k in range(4))


def wake_time(time, clocks, reference, frequency, pd_fall, limit_deg, lock=None, lookback=4e-9,
              drift_limit_deg=0.5):
    time = np.asarray(time, dtype=float)
    _check_signal(time, reference, "reference")
    period = 1.0 / frequency
    marks = crossings(time, reference, 0.0, "fall")
    if not len(marks):
        raise MeasureError("reference has no falling crossing")
    lock = _lock_list(lock, len(clocks))

    wake = 0.0
    drift = 0.0
    settled = True
    for k, clock in enumerate(clocks):
        edges, error = settling_error(time, clock, marks, frequency, pd_fall, f"output {k}", lock[k])
        error = np.abs(error)

        # The settled run starts after the last edge outside the limit, and no
        # earlier than an edge that follows a missing one (a gap of more than
        # 1.5 periods). A gap before the first edge is a silent start, not a miss.
        first = 0
        outside = np.flatnonzero(error > limit_deg)
        if len(outside):
            first = int(outside[-1]) + 1
        gaps = np.flatnonzero(np.diff(edges) > 1.5 * period) + 1
        if len(gaps):
            first = max(first, int(gaps[-1]))
        if first < len(edges):
            wake = max(wake, float(edges[first] - pd_fall))
        else:
            wake = max(wake, float(time[-1] - pd_fall))
            settled = False

        # A phase still moving one lookback before the end is not settled, whatever the lock.
        before = np.flatnonzero(edges <= time[-1] - lookback)
        if len(before):
            _, own = settling_error(time, clock, marks, frequency, pd_fall, f"output {k}")
            drift = max(drift, abs(float(own[before[-1]])))
        else:
            drift = float("inf")

    settled = settled and drift <= drift_limit_deg
    return {"wake": wake, "drift_deg": drift, "settled": int(settled)}


def _check_signal(time, value, name):
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasureError(f"{name} has {value.size} points, time has {time.size}")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
