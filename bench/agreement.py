"""The model's phase-step response against a transistor run's, cycle by cycle, offsets as they are.

The model starts from the state that the transistor run shows at the reference edge of its first
judged cycle: the filter's node voltages, the offset, and the ring frequency that the first three
feedback periods show. The last is matched by trimming the model's ring, so that an error of the
fitted tuning curve is not read as an error of the dynamics. The detector and pump models carry the
transistors' measured charge, so the model settles at its own static offset, and the two runs'
offsets are compared as they are; the model's static offset is reported beside them.
"""
import numpy

from measure import MeasureError

PERIODS = 3
TRIM_TOLERANCE = 1e-7
TRIM_RUNS = 8

# the model's static offset: mean of the last JUDGED cycles of a run of STATIC_CYCLES or more,
# which must lie within STATIC_SPREAD of the step
STATIC_CYCLES = 200
JUDGED = 20
STATIC_SPREAD = 0.01


def mean_frequency(feedback, divide, periods=PERIODS):
    """Ring frequency over the first PERIODS feedback periods: DIVIDE ring cycles in each."""
    feedback = numpy.asarray(feedback, dtype=float)
    if feedback.ndim != 1 or feedback.size < periods + 1 or not numpy.all(numpy.isfinite(feedback)):
        raise MeasureError(f"need {periods + 1} finite feedback edges, got {feedback.size}")
    span = feedback[periods] - feedback[0]
    if span <= 0 or numpy.any(numpy.diff(feedback[:periods + 1]) <= 0):
        raise MeasureError("feedback edges must increase")
    return divide * periods / span


def model_feedback(offsets, period):
    """Feedback edges of a model run whose reference edges fall every PERIOD from 0."""
    offsets = numpy.asarray(offsets, dtype=float)
    return period * numpy.arange(offsets.size) + offsets


def node_voltages(time, nodes, at):
    """Each of NODES (name: samples) at the time AT, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not time[0] <= at <= time[-1]:
        raise MeasureError("the start lies outside the waveform")
    found = {}
    for name, value in nodes.items():
        value = numpy.asarray(value, dtype=float)
        if value.shape != time.shape or not numpy.all(numpy.isfinite(value)):
            raise MeasureError(f"node {name} is missing or garbled")
        found[name] = float(numpy.interp(at, time, value))
    return found


def response_error_pct(transistor, model, step):
    """Largest difference of two phase-step responses, offsets as they are, as a share of STEP."""
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < PERIODS:
        raise MeasureError("the two responses differ in length or are too short")
    if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(model))):
        raise MeasureError("a response holds a non-finite offset")
    if not (numpy.isfinite(step) and step != 0):
        raise MeasureError("no step to compare: the run starts at its static offset")
    return float(100 * numpy.max(numpy.abs(model - transistor)) / abs(step))


def floor_pct(drift, spread, step):
    """The comparison's own floor as a share of STEP: the transistor run's drift that its control voltage does
    not explain and the spread of its static offset with the numerics, both of which the model cannot follow."""
    values = [drift, spread, step]
    if not all(isinstance(value, (int, float)) and numpy.isfinite(value) for value in values) or step == 0:
        raise MeasureError("the floor needs a finite drift, spread and step")
    return float(100 * (abs(drift) + abs(spread)) / abs(step))


def matched_run(run, state, cycles, target_hz, divide, period, trim=0.0, tolerance=TRIM_TOLERANCE, runs=TRIM_RUNS):
    """Model run from STATE, its ring trimmed so that its first PERIODS feedback periods average TARGET_HZ.

    RUN(state, cycles) returns the model's offsets_s of each reference cycle (reference edges PERIOD
    apart). The trim starts at TRIM and follows secant steps on short runs; the run of CYCLES must
    then show TARGET_HZ within TOLERANCE."""
    if not numpy.isfinite(target_hz) or target_hz <= 0:
        raise MeasureError(f"target frequency {target_hz!r} is not positive")

    def frequency(trim, length):
        found = run(dict(state, trim=trim), length)
        return found, mean_frequency(model_feedback(found["offsets_s"], period)[:PERIODS + 1], divide)

    points = []
    for _ in range(runs):
        _, found_hz = frequency(trim, PERIODS + 1)
        points.append((trim, found_hz))
        if abs(found_hz / target_hz - 1) <= tolerance:
            break
        if len(points) == 1:
            trim = (1 + trim) * target_hz / found_hz - 1
        else:
            (trim_a, hz_a), (trim_b, hz_b) = points[-2:]
            if hz_a == hz_b:
                raise MeasureError("two trims of the model's ring give the same frequency")
            trim = trim_b + (target_hz - hz_b) * (trim_b - trim_a) / (hz_b - hz_a)
    else:
        raise MeasureError(f"the model's ring did not reach {target_hz:.9g} Hz in {runs} runs")
    found, found_hz = frequency(trim, cycles)
    if abs(found_hz / target_hz - 1) > tolerance:
        raise MeasureError("the model's first periods changed with the run's length")
    return found, trim


def settled_offset(offsets, step, judged=JUDGED, spread=STATIC_SPREAD):
    """Mean offset of the last JUDGED cycles, which must lie within SPREAD of STEP of each other."""
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 * judged or not numpy.all(numpy.isfinite(offsets)):
        raise MeasureError(f"need {2 * judged} finite offsets to find a settled one")
    last = offsets[-judged:]
    if numpy.ptp(last) > spread * abs(step):
        raise MeasureError(f"the model has not settled: its last {judged} offsets spread by {numpy.ptp(last):.3g} s")
    return float(numpy.mean(last))


def compare(run, state, transistor, transistor_static, target_hz, divide, period, static_cycles=STATIC_CYCLES):
    """The model against a transistor run's offsets TRANSISTOR (one a cycle), both as they are.

    STATE holds the model's band, n and filter nodes. The model starts at the transistor run's first
    offset with the trim that matches TARGET_HZ and runs as many cycles. The step is that offset's
    distance from TRANSISTOR_STATIC. The model's own static offset comes from a run of STATIC_CYCLES
    (at least twice the compared cycles) from the same state and trim."""
    transistor = numpy.asarray(transistor, dtype=float)
    if transistor.ndim != 1 or transistor.size < PERIODS + 1 or not numpy.all(numpy.isfinite(transistor)):
        raise MeasureError("the transistor run needs four or more finite offsets")
    step = float(transistor[0] - transistor_static)
    if step == 0:
        raise MeasureError("the transistor run starts at its static offset: no step to compare")
    cycles = int(transistor.size)

    start = dict(state, offset_s=float(transistor[0]))
    found, trim = matched_run(run, start, cycles, target_hz, divide, period)
    settling = run(dict(start, trim=trim), max(static_cycles, 2 * cycles))
    model_static = settled_offset(settling["offsets_s"], step)

    model = numpy.asarray(found["offsets_s"], dtype=float)
    difference = model - transistor
    return {"error_pct": response_error_pct(transistor, model, step),
            "worst_cycle": int(numpy.argmax(numpy.abs(difference))), "step_s": step, "cycles": cycles,
            "model_static_s": model_static, "transistor_static_s": float(transistor_static), "trim": trim,
            "model_offsets_s": model, "difference_s": difference}
