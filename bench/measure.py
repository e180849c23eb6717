"""Edge and period measurements on sampled waveforms."""
import numpy


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    span = numpy.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) * (t1 - t0) / span


def pulses(time, value, level):
    """(rise, fall) of every whole pulse of VALUE above LEVEL; a pulse cut off by either end is left out."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def frequency(time, value, level, start=0.0, edge="rise", least=3):
    """Mean frequency from the first to the last edge after START; needs LEAST periods."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} edges after {start:g} s, fewer than {least + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def zero_crossing(offsets, charges):
    """Offset at which the charge per cycle crosses zero, interpolated between the two cycles either side.

    The cycles may come in any order. Where the sign changes more than once, the pair with the least
    charge is used. No sign change gives None."""
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("offsets and charges must be equal 1-D arrays of two or more cycles")
    if not (numpy.all(numpy.isfinite(offsets)) and numpy.all(numpy.isfinite(charges))):
        raise MeasureError("an offset or a charge is not finite")
    order = numpy.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if numpy.any(numpy.diff(offsets) <= 0):
        raise MeasureError("two cycles have the same offset")
    sides = numpy.nonzero(numpy.sign(charges[:-1]) != numpy.sign(charges[1:]))[0]
    if sides.size == 0:
        return None
    index = sides[numpy.argmin(numpy.abs(charges[sides]) + numpy.abs(charges[sides + 1]))]
    low, high = charges[index], charges[index + 1]
    return float(offsets[index] - low * (offsets[index + 1] - offsets[index]) / (high - low))
