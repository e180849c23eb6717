"""Lock figures of the closed loop from its reference, feedback, ring and pump waveforms."""
import numpy

from measure import MeasureError


def _edges(name, edges, least=1):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, fewer than {least}")
    if not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times must be finite and increasing")
    return edges


def offsets(reference, feedback, period):
    """For each feedback edge, its time less that of the nearest reference edge (late is positive).

    A feedback edge with no reference edge within half a period is an error."""
    reference = _edges("reference", reference)
    feedback = _edges("feedback", feedback)
    index = numpy.clip(numpy.searchsorted(reference, feedback), 1, reference.size - 1) if reference.size > 1 else numpy.zeros(feedback.size, int)
    before, after = reference[index - 1] if reference.size > 1 else reference[index], reference[index]
    nearest = numpy.where(numpy.abs(feedback - before) <= numpy.abs(after - feedback), before, after)
    error = feedback - nearest
    if numpy.any(numpy.abs(error) > period / 2):
        raise MeasureError("a feedback edge lies more than half a reference period from every reference edge")
    return nearest, error


def lock_error(error, last=20):
    """Largest absolute offset over the last LAST cycles."""
    error = numpy.asarray(error, dtype=float)
    if error.size < last:
        raise MeasureError(f"{error.size} cycles, fewer than the {last} judged")
    return float(numpy.max(numpy.abs(error[-last:])))


def count_errors(feedback, ring, divide):
    """Feedback periods that do not hold exactly DIVIDE ring edges."""
    feedback = _edges("feedback", feedback, least=2)
    ring = _edges("ring", ring, least=divide)
    counts = numpy.diff(numpy.searchsorted(ring, feedback))
    return int(numpy.count_nonzero(counts != divide)), counts


def charges(time, current, centres, period):
    """Charge of CURRENT over one reference period centred on each of CENTRES."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not numpy.all(numpy.isfinite(current)):
        raise MeasureError("current waveform is missing or garbled")
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)])
    centres = numpy.asarray(centres, dtype=float)
    start, stop = centres - period / 2, centres + period / 2
    if numpy.any(start < time[0]) or numpy.any(stop > time[-1]):
        raise MeasureError("a charge window lies outside the waveform")
    return numpy.interp(stop, time, cumulative) - numpy.interp(start, time, cumulative)


def sign_errors(error, charge, settled, deadband):
    """Cycles whose charge has the wrong sign for the offset from the settled offset.

    A late feedback edge (offset above SETTLED) needs positive charge into the filter.
    Offsets within DEADBAND of SETTLED are not judged."""
    error = numpy.asarray(error, dtype=float)
    charge = numpy.asarray(charge, dtype=float)
    if error.shape != charge.shape or error.size == 0:
        raise MeasureError("offsets and charges differ in number")
    deviation = error - settled
    judged = numpy.abs(deviation) >= deadband
    wrong = judged & (numpy.sign(deviation) != numpy.sign(charge))
    return int(numpy.count_nonzero(wrong)), int(numpy.count_nonzero(judged))


def power(time, current, volts, start, stop):
    """Mean supply power between START and STOP, from the current drawn from the supply."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    window = numpy.concatenate([[start], time[inside], [stop]])
    values = numpy.interp(window, time, current)
    return float(volts * numpy.trapezoid(values, window) / (stop - start))



def drift(error):
    """Change of the offset from the first cycle to the last."""
    error = numpy.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 2 or not numpy.all(numpy.isfinite(error)):
        raise MeasureError("offsets must be a finite series of two or more cycles")
    return float(error[-1] - error[0])


def lagged(time, value, pole):
    """VALUE through a first-order lag with its pole at POLE (Hz), starting from VALUE's first sample."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if not pole:
        return value.copy()
    decay = numpy.exp(-numpy.diff(time) * 2 * numpy.pi * pole)
    middle = (value[1:] + value[:-1]) / 2
    out = numpy.empty_like(value)
    out[0] = value[0]
    for index in range(decay.size):
        out[index + 1] = middle[index] + (out[index] - middle[index]) * decay[index]
    return out


def own_drift(time, vctrl, feedback, divide, pole=None):
    """Offset change from the first feedback edge to the last that the control voltage does not explain, and
    the ring's gain that explains the rest (per volt, relative).

    Each feedback period gives the ring's mean frequency (DIVIDE cycles) and the mean of VCTRL through a
    lag at POLE (Hz), if given. A least-squares fit of frequency = a + b vctrl + c t takes the ring's
    gain from the run itself, so that an error of a slope measured apart does not read as drift; the
    term in t is the ring's own drift, and a slow ring drifts late (positive)."""
    time = numpy.asarray(time, dtype=float)
    vctrl = numpy.asarray(vctrl, dtype=float)
    feedback = _edges("feedback", feedback, least=5)
    if time.shape != vctrl.shape or time.size < 2 or not numpy.all(numpy.isfinite(vctrl)) or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("control voltage waveform is missing or garbled")
    if feedback[0] < time[0] or feedback[-1] > time[-1]:
        raise MeasureError("feedback edges outside the waveform")
    lag = lagged(time, vctrl, pole)
    level, middle = [], []
    for begin, end in zip(feedback[:-1], feedback[1:]):
        inside = (time > begin) & (time < end)
        span = numpy.concatenate([[begin], time[inside], [end]])
        level.append(numpy.trapezoid(numpy.interp(span, time, lag), span) / (end - begin))
        middle.append((begin + end) / 2 - feedback[0])
    frequency = divide / numpy.diff(feedback)
    terms = numpy.column_stack([numpy.ones_like(frequency), level, middle])
    (_, gain, ramp), _, rank, _ = numpy.linalg.lstsq(terms, frequency, rcond=None)
    if rank < 3:
        raise MeasureError("the control voltage does not move enough to tell the ring's gain from its drift")
    mean = float(numpy.mean(frequency))
    return float(-ramp / mean * (feedback[-1] - feedback[0]) ** 2 / 2), float(gain / mean)
