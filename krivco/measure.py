"""Waveform measurements for the krivco benches."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name; an AC file's vectors are complex."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").split("\n")
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    flags = fields.get("Flags", "").lower()
    if flags not in ("real", "complex"):
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, neither real nor complex")
    width = 1 if flags == "real" else 2
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = next(index for index, line in enumerate(header) if line.startswith("Variables:")) + 1
        names = [header[first + row].split()[1].lower() for row in range(count)]
    except (KeyError, ValueError, StopIteration, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    body = blob[marker + len("Binary:\n"):]
    if len(body) != 8 * width * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes where {count} x {points} values were announced")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    data = data[:, :, 0] if width == 1 else data[:, :, 0] + 1j * data[:, :, 1]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0].real) <= 0):
        raise MeasureError(f"{path}: the scale does not increase")
    scale = data[:, 0].real
    vectors = {name: data[:, column] for column, name in enumerate(names)}
    vectors[names[0]] = scale
    return vectors


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in the given direction."""
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, rising=True, after=0.0):
    found = crossings(time, value, level, rising)
    found = found[found >= after]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    return found[0]


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds no samples")
    return inside


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of a differential signal inside the window."""
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"fewer than three cycles between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_amplitudes(time, value, start=None, stop=None):
    """(centre time, half peak-to-peak) of each whole cycle, cut at rising zero crossings."""
    edges = crossings(time, value, 0.0)
    if start is not None:
        edges = edges[(edges >= start) & (edges <= stop)]
    centres, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 4:
            continue
        centres.append(0.5 * (first + last))
        amplitudes.append(0.5 * (value[inside].max() - value[inside].min()))
    return np.array(centres), np.array(amplitudes)


def amplitude(time, value, start, stop):
    """Mean differential peak amplitude over the whole cycles inside the window."""
    _, amplitudes = cycle_amplitudes(time, value, start, stop)
    if amplitudes.size < 2:
        raise MeasureError(f"fewer than two cycles between {start:.4g} and {stop:.4g} s")
    return float(amplitudes.mean())


def settle_time(time, value, start, final_start, final_stop, share=0.9):
    """Time from start until the cycle amplitude first reaches share of its mean in the final window."""
    final = amplitude(time, value, final_start, final_stop)
    centres, amplitudes = cycle_amplitudes(time, value)
    reached = np.nonzero((centres >= start) & (amplitudes >= share * final))[0]
    if reached.size == 0:
        raise MeasureError(f"the amplitude never reaches {share:.0%} of {final:.4g}")
    return centres[reached[0]] - start


def mean(time, value, start, stop):
    inside = window(time, start, stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def level_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))


def harmonics(time, value, start, stop, count):
    """Peak amplitude of harmonics 1 to count, over the whole cycles between rising zero crossings in the window."""
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"fewer than two whole cycles between {start:.4g} and {stop:.4g} s")
    first, last = edges[0], edges[-1]
    cycles = edges.size - 1
    omega = 2 * np.pi * cycles / (last - first)
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    samples = np.concatenate(([np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]))
    found = []
    for order in range(1, count + 1):
        phasor = np.trapezoid(samples * np.exp(-1j * order * omega * (grid - first)), grid)
        found.append(2 * abs(phasor) / (last - first))
    return np.array(found)


# FREQUENCY MODULATION

def checked_waveform(time, value):
    """time and value as one-dimensional float arrays of equal length, finite, with time increasing."""
    try:
        time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the waveform is not numeric") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time has shape {time.shape} and the waveform {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def cycle_frequencies(time, value, start, stop):
    """(centre time, frequency) of each whole cycle between rising zero crossings inside the window."""
    time, value = checked_waveform(time, value)
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"no whole cycle between {start:.4g} and {stop:.4g} s: {edges.size} rising zero crossings")
    return 0.5 * (edges[:-1] + edges[1:]), 1 / np.diff(edges)


def sine_fit(time, value, frequency_hz, origin=0.0):
    """In-phase and quadrature amplitudes of value against sin(2 pi f (t - origin)), fitted by least squares
    together with a mean and a linear drift; returns (in_phase, quadrature, mean, drift, rms residual)."""
    time, value = checked_waveform(time, value)
    if not frequency_hz > 0:
        raise MeasureError(f"a sine fit needs a positive frequency, not {frequency_hz:.4g} Hz")
    if time.size < 8:
        raise MeasureError(f"{time.size} samples are too few for a sine fit")
    centre = 0.5 * (time[0] + time[-1])
    angle = 2 * np.pi * frequency_hz * (time - origin)
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(time), time - centre))
    scale = np.abs(basis).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, value, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the sine at {frequency_hz:.4g} Hz cannot be told from a drift over {time.size} samples")
    in_phase, quadrature, offset, drift = solution / scale
    residual = value - basis @ (solution / scale)
    return float(in_phase), float(quadrature), float(offset), float(drift), float(np.sqrt(np.mean(residual ** 2)))


def fm_deviation(time, value, modulation_hz, start, stop, origin=0.0, cycles_per_period=16):
    """Frequency deviation of a differential carrier modulated at modulation_hz, from the periods between its rising
    zero crossings in the window; the phase reference is sin(2 pi fm (t - origin)).

    Every whole cycle gives one sample of the frequency at its centre. It averages the deviation over one carrier
    period, which loses (pi fm / f)^2 / 6 of it, under 2e-4 while the carrier runs 100 times faster."""
    time, value = checked_waveform(time, value)
    if not modulation_hz > 0:
        raise MeasureError(f"the modulation frequency must be positive, not {modulation_hz:.4g} Hz")
    periods = (stop - start) * modulation_hz
    if periods < 2:
        raise MeasureError(f"the window holds {periods:.3g} modulation periods, fewer than two")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    centres, frequencies = cycle_frequencies(time, value, start, stop)
    if centres.size < cycles_per_period * periods:
        raise MeasureError(f"{centres.size} carrier cycles are too few for {periods:.3g} modulation periods "
                           f"(at least {cycles_per_period} a period)")
    gaps = np.diff(np.concatenate(([start], centres, [stop])))
    if gaps.max() > 1 / (cycles_per_period * modulation_hz):
        raise MeasureError(f"the carrier stops crossing zero for {gaps.max():.4g} s inside the window")
    in_phase, quadrature, offset, drift, residual = sine_fit(centres, frequencies, modulation_hz, origin)
    return {"in_phase": in_phase, "quadrature": quadrature, "mean": offset, "drift": drift, "residual": residual,
            "cycles": int(centres.size)}


def signed_deviation(in_phase, quadrature):
    """Magnitude with the sign of the in-phase part, and the phase in degrees against a response of that sign
    with no delay (negative when it lags)."""
    sign = -1.0 if in_phase < 0 else 1.0
    return sign * float(np.hypot(in_phase, quadrature)), float(np.degrees(np.arctan2(sign * quadrature, abs(in_phase))))
