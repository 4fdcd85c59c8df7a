"""Figures of merit from simulated waveforms."""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _check(time, value, name="waveform"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"{name}: time and value must be 1-D and of equal length")
    if time.size < 3:
        raise MeasureError(f"{name}: fewer than three points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return time, value


def _window(time, value, start, stop, points=20001):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside {time[0]:g}..{time[-1]:g} s")
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, value)


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time, value = _check(time, value)
    _window(time, value, start, stop, points=2)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(v, t) / (stop - start))


def period_mean(time, value, period, count, end=None):
    """Average over `count` whole periods that end at `end` (default: the last sample)."""
    if count < 1:
        raise MeasureError("count of periods must be at least 1")
    time, value = _check(time, value)
    stop = time[-1] if end is None else end
    return window_mean(time, value, stop - count * period, stop)


def tone(time, value, frequency, start, stop, decay=None):
    """Amplitude and phase (rad) of the sine at `frequency` by a least-squares fit over [start, stop].

    The window should hold whole periods of any ripple to be rejected, and half a period of the tone
    or more. With `decay` (s) the fit also takes out a start transient exp(-(t - start) / decay).
    """
    time, value = _check(time, value)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    if (stop - start) * frequency < 0.5 * (1 - 1e-9):
        raise MeasureError("the fit window holds less than half a period of the tone")
    if decay is not None and decay <= 0:
        raise MeasureError("decay time must be positive")
    grid, sampled = _window(time, value, start, stop)
    omega = 2 * np.pi * frequency
    columns = [np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)]
    if decay is not None:
        columns.append(np.exp(-(grid - start) / decay))
    (a, b, *_), *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a))


def first_order_gain(frequency, pole):
    """Magnitude of a first-order low-pass with its pole at `pole` Hz."""
    return 1.0 / np.sqrt(1.0 + (frequency / pole) ** 2)


def sine_gain(time, output, cs_ff, frequency, swing_ff, pole, start, stop, ripple_period=None):
    """Signed channel gain in V/fF: the output tone over the Cs swing, divided by the low-pass response.

    The output fit takes out the low-pass's own start transient, after a running mean over
    `ripple_period` when given, since the ripple would leak into that transient's term. The sign is
    negative when the output is more than 90 degrees from the Cs tone.
    """
    output_time = time
    if ripple_period is not None:
        output_time, output = period_average(time, output, ripple_period)
        # the running mean delays the tone by half its window
        output_time = output_time - ripple_period / 2
    amplitude, phase = tone(output_time, output, frequency, start, stop, decay=1 / (2 * np.pi * pole))
    _, input_phase = tone(time, cs_ff, frequency, start, stop)
    lag = np.degrees((input_phase - phase + np.pi) % (2 * np.pi) - np.pi)
    sign = 1.0 if abs(lag) < 90 else -1.0
    return sign * amplitude / swing_ff / first_order_gain(frequency, pole), float(lag)


def settle_time(time, value, step_time, band_fraction, final_start, final_stop, initial=None, final=None):
    """Time after `step_time` until the waveform stays within band_fraction of the step from its final value.

    The final value is `final`, or else the mean over [final_start, final_stop]; the step is final minus
    `initial`, or minus the value just before step_time when `initial` is None. The waveform is judged up to
    final_stop.
    """
    time, value = _check(time, value)
    if not 0 < band_fraction < 1:
        raise MeasureError("band fraction must lie between 0 and 1")
    earliest_ok = time[0] <= step_time if initial is not None else time[0] < step_time
    if not (earliest_ok and step_time < final_start):
        raise MeasureError("the step must come after the start and before the final window")
    if final is None:
        final = window_mean(time, value, final_start, final_stop)
    before = float(np.interp(step_time, time, value)) if initial is None else initial
    step = final - before
    if abs(step) == 0:
        raise MeasureError("the output did not step")
    band = band_fraction * abs(step)
    after = time >= step_time
    outside = np.nonzero(after & (time <= final_stop) & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > final_stop:
        raise MeasureError("the output never settled inside the band")
    return float(time[last + 1] - step_time)


def spread_percent(values):
    """(max - min) / mean in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("spread needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("spread of NaN or infinity")
    mean = float(np.mean(values))
    if mean == 0:
        raise MeasureError("spread about a zero mean")
    return float(100 * (values.max() - values.min()) / abs(mean))


def best_fit_inl(inputs, outputs):
    """Largest deviation from the least-squares line, in percent of the output full scale."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise MeasureError("linearity needs at least three input and output pairs")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("linearity of NaN outputs")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    if abs(slope) * np.ptp(inputs) <= 1e-9 * np.max(np.abs(outputs)):
        raise MeasureError("the output does not move with the input")
    residual = outputs - (slope * inputs + intercept)
    full_scale = abs(slope) * (inputs.max() - inputs.min())
    return float(100 * np.max(np.abs(residual)) / full_scale)


def worst(values, key=abs):
    """The value with the largest key; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=key)


def trim_code(offset, lsb, mid_code, bits=5):
    """Code that cancels `offset` (output units) with `lsb` output units per code step, clipped to the range.

    A positive lsb means that a higher code raises the output.
    """
    if lsb == 0 or not np.isfinite(lsb) or not np.isfinite(offset):
        raise MeasureError("trim needs a finite, non-zero LSB weight")
    code = int(round(mid_code - offset / lsb))
    return min(max(code, 0), 2 ** bits - 1)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T(f), at its first unity crossing, and that frequency.

    The loop is taken as negative feedback: the margin is 180 + arg(T) at |T| = 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasureError("loop gain and frequency must match and hold two points or more")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses one")
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    crossing = 10 ** np.interp(0.0, logm[::-1], logf[::-1])
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = np.interp(np.log10(crossing), np.log10(frequency), phase)
    margin = 180.0 + np.degrees(phase_at)
    margin = (margin + 180.0) % 360.0 - 180.0
    return float(margin), float(crossing)


def period_average(time, value, period, resolution=1e-9):
    """Running mean over the last `period`, on a uniform grid; removes ripple at the period's harmonics."""
    time, value = _check(time, value)
    if period <= 0 or resolution <= 0 or period < 2 * resolution:
        raise MeasureError("period must be positive and longer than two grid steps")
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("the waveform is shorter than two periods")
    points = int(round((time[-1] - time[0]) / resolution)) + 1
    grid = np.linspace(time[0], time[-1], points)
    resolution = grid[1] - grid[0]
    sampled = np.interp(grid, time, value)
    width = int(round(period / resolution))
    cumulative = np.concatenate([[0.0], np.cumsum(sampled)])
    mean = (cumulative[width:] - cumulative[:-width]) / width
    return grid[width - 1:], mean


def period_means(time, value, start, period, count):
    """Means over `count` consecutive whole periods from `start`."""
    time, value = _check(time, value)
    if count < 1:
        raise MeasureError("count of periods must be at least 1")
    return np.array([window_mean(time, value, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def settled_level(time, value, start, stop, period, ratios=np.linspace(0.3, 0.97, 1341), ratio=None):
    """Final value of a first-order settling seen over [start, stop], and its ratio per period.

    The period means y[k] are fitted with y_end + a r^k: for each trial ratio r the level and
    amplitude follow by least squares, and the best r wins. With `ratio` the fit takes that r alone,
    which needs four periods where a free r needs five. The fit's worst residual is returned too, so
    that a bench can refuse a waveform that is not a first-order settling.
    """
    count = int(round((stop - start) / period))
    if ratio is not None and not 0 < ratio < 1:
        raise MeasureError("the ratio per period must lie between 0 and 1")
    if count < (4 if ratio is not None else 5):
        raise MeasureError("settling fit needs at least five periods, or four with a given ratio")
    means = period_means(time, value, start, period, count)
    index = np.arange(count)
    span = np.ptp(means)
    if span == 0:
        return float(means[-1]), 0.0, 0.0
    best = None
    for trial in ([ratio] if ratio is not None else ratios):
        basis = np.column_stack([np.ones(count), trial ** index])
        solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
        error = float(np.max(np.abs(basis @ solution - means)))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(trial))
    error, level, fitted = best
    return level, fitted, error


def settled_output(time, value, start, stop, period=1e-6, tolerance=1e-3, ratio=None):
    """Final value of a first-order settling over [start, stop]; fails when the fit misses by more
    than `tolerance` (in the waveform's unit) in any period."""
    level, _, error = settled_level(time, value, start, stop, period, ratio=ratio)
    if error > tolerance:
        raise MeasureError(f"settling over {start:g}..{stop:g} s is not first order: "
                           f"the fit misses a period mean by {error:g}")
    return level
