"""Figures of the model's parameter run, from the block simulations' waveforms and printed values."""
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoFigure(Exception):
    """A simulation's output gives no figure: missing, garbled or out of its range."""


# ---- reading ----

def figures(text, names):
    """Values printed as 'name = number', one line each; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise NoFigure(f"{name}: '{value}' is not a number")
        if name in found:
            raise NoFigure(f"{name} is printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise NoFigure("not printed: " + ", ".join(missing))
    return found


def table(path, columns, separator=None):
    """Columns of a data file whose first line names them (wrdata with wr_vecnames, or a CSV)."""
    try:
        with open(path) as f:
            lines = [line for line in f.read().splitlines() if line.strip()]
    except OSError as error:
        raise NoFigure(f"{path}: {error.strerror}")
    if not lines:
        raise NoFigure(f"{path}: empty")
    header = [name.strip() for name in lines[0].split(separator)]
    if header[:len(columns)] != list(columns) or len(header) != len(columns):
        raise NoFigure(f"{path}: columns {header}, expected {list(columns)}")
    data = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(separator)
        if len(fields) != len(columns):
            raise NoFigure(f"{path}, line {number}: {len(fields)} fields, expected {len(columns)}")
        for column, field in zip(data, fields):
            field = field.strip()
            if not re.fullmatch(NUMBER, field):
                raise NoFigure(f"{path}, line {number}: '{field}' is not a number")
            column.append(float(field))
    if len(data[0]) < 2:
        raise NoFigure(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(data[0], data[0][1:])):
        raise NoFigure(f"{path}: {columns[0]} goes backwards")
    return data


def reaches(time, end, tolerance=1e-9):
    """A run that stopped before its end time gives no figure."""
    if time[-1] < end - tolerance:
        raise NoFigure(f"the run ended at {time[-1]:.4g} s, before {end:.4g} s")


# ---- waveforms ----

def crossings(time, signal, level, rising):
    """Times at which signal crosses level, interpolated, in one direction."""
    found = []
    for k in range(1, len(time)):
        before, after = signal[k - 1] - level, signal[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def value_at(time, signal, when):
    """Signal at a time, interpolated between samples."""
    if not time[0] <= when <= time[-1]:
        raise NoFigure(f"no sample at {when:.4g} s")
    for k in range(1, len(time)):
        if time[k] >= when:
            if time[k] == time[k - 1]:
                return signal[k]
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return signal[k - 1] + share * (signal[k] - signal[k - 1])
    return signal[-1]


def average(time, signal, start, end):
    """Time average over [start, end], trapezoidal on the samples inside and at both ends."""
    if not time[0] <= start < end <= time[-1]:
        raise NoFigure(f"no samples over {start:.4g} to {end:.4g} s")
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < end]
    points.append((end, value_at(time, signal, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


# ---- block figures ----

def bias_start(time, bias_en, currents, vdd, band=0.1, window=1e-6, least=0.2e-6):
    """Time from BIAS_EN rising through VIN/2 until every bias current stays within band of its final
    value (the average over the last window), as the bias start-up bench takes it."""
    rises = crossings(time, bias_en, vdd / 2, rising=True)
    if not rises:
        raise NoFigure("BIAS_EN never rises")
    start = rises[0]
    latest = start
    for current in currents:
        final = average(time, current, time[-1] - window, time[-1])
        if final < least:
            raise NoFigure(f"a bias current ends at {final:.3g} A: the bias did not start")
        error = [abs(value / final - 1) for value in current]
        if error[-1] > band:
            raise NoFigure("a bias current is not within its band at the end")
        outside = [k for k in range(len(time)) if error[k] > band and time[k] >= start]
        if outside:
            k = outside[-1]
            latest = max(latest, crossings(time[k:k + 2], error[k:k + 2], band, rising=False)[0])
    return latest - start


def clocked_samples(time, signal, clock, level):
    """Signal at each falling crossing of clock through level (the end of each phase 1)."""
    return [value_at(time, signal, when) for when in crossings(time, clock, level, rising=False)]


def staircase(values, least=5):
    """Ratio r and end point of a staircase v[k+1] = r v[k] + (1 - r) end, by least squares."""
    if len(values) < least:
        raise NoFigure(f"{len(values)} stairs, at least {least} needed")
    x, y = values[:-1], values[1:]
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise NoFigure("the staircase does not move")
    ratio = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    if not 0 < ratio < 1:
        raise NoFigure(f"stair ratio {ratio:.4g} does not converge")
    intercept = mean_y - ratio * mean_x
    end = intercept / (1 - ratio)
    worst = max(abs(b - (ratio * a + intercept)) for a, b in zip(x, y))
    if worst > 0.02 * abs(end):
        raise NoFigure(f"the stairs leave the fit by {worst:.3g} V")
    return ratio, end


def crossover(frequency, gain_db):
    """Frequency of the last fall of the loop gain through 0 dB, interpolated in log frequency."""
    falls = crossings([math.log10(f) for f in frequency], gain_db, 0.0, rising=False)
    if not falls or gain_db[0] <= 0:
        raise NoFigure("the loop gain does not cross 0 dB")
    return 10 ** falls[-1]


def settled_ratio(time, numerator, denominator, window=1e-6, drift=1e-3):
    """Ratio of the two signals' averages over the last window; the numerator must have settled, moving
    less than drift of itself over that window."""
    start = time[-1] - window
    top = average(time, numerator, start, time[-1])
    bottom = average(time, denominator, start, time[-1])
    if bottom == 0:
        raise NoFigure("the divider has no input")
    moved = abs(value_at(time, numerator, time[-1]) - value_at(time, numerator, start))
    if moved > drift * abs(top):
        raise NoFigure(f"the tap still moves {moved:.3g} V over the last {window:.3g} s")
    return top / bottom


# ---- wake-up ----

def wakeup_time(time, vout, en, pgood, vdd, end, target=1.2, band=0.024):
    """EN rising to VOUT within band of target for good, as the wake-up bench defines it: PGOOD high at
    the end, VOUT ending within 3% of target and moving less than band over the last 3 us, and the last
    sample outside the band at least 3 us before the end."""
    reaches(time, end)
    half = vdd / 2
    rises = crossings(time, en, half, rising=True)
    if not rises:
        raise NoFigure("EN never rises")
    if not crossings(time, pgood, half, rising=True) or pgood[-1] <= half:
        raise NoFigure("PGOOD is not high at the end")
    final = average(time, vout, end - 1e-6, end)
    last3 = [v for t, v in zip(time, vout) if t >= end - 3e-6]
    if abs(final - target) >= 0.036 or max(last3) - min(last3) >= band:
        raise NoFigure(f"VOUT has not settled: {final:.4f} V at the end")
    outside = [t for t, v in zip(time, vout) if abs(v - target) > band]
    if not outside:
        raise NoFigure("VOUT is never outside the band: no wake-up to time")
    last = outside[-1]
    if last >= end - 3e-6:
        raise NoFigure("VOUT is outside the band within 3 us of the end")
    return last - rises[0]


def en_to_pgood(time, en, pgood, level=0.5):
    """Delay from each EN rise to the first PGOOD rise after it, for the rises that have one."""
    good = crossings(time, pgood, level, rising=True)
    delays = []
    for rise in crossings(time, en, level, rising=True):
        after = [t for t in good if t > rise]
        if after:
            delays.append(after[0] - rise)
    return delays


def pgood_late(time, vout, pgood, low=1.06, hold=5e-6, level=0.5):
    """Samples with PGOOD high once VOUT has been below low for hold or longer."""
    late, since = 0, None
    for t, v, p in zip(time, vout, pgood):
        since = (t if since is None else since) if v < low else None
        if since is not None and t - since >= hold and p > level:
            late += 1
    return late


def error_pct(model, transistors):
    """Model against transistors, in percent of the transistors' figure."""
    if not transistors > 0:
        raise NoFigure(f"transistors' figure {transistors} is not positive")
    return 100 * abs(model - transistors) / transistors
