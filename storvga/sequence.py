"""Checks of the sequencer bench against the wake table of the datasheet."""

import bisect
import math
from collections import namedtuple

import numpy as np

from storvga.measure import MeasureError, tone_amplitude, window_mean

# wake table in gated clock cycles, cycle 0 being the first edge after the two-flop synchroniser.
# The figures are the datasheet's own and are not read from the RTL, so a wrong parameter shows.
SYNC_EDGES = 2
MUTE_END = 6
GEAR_END = (21, 24, 26, 28)
READY_AT = 30

GROUPS = ("fast1", "fast2", "fast3", "fast4")
OUTPUTS = ("bias_en", *GROUPS, "mute", "ready")
INPUTS = ("en", "rst_n")
WAVES = (*INPUTS, "clk_gated", *OUTPUTS, "sp", "sn", "outp", "outn")

# bench clock, as the deck's pulse source
PERIOD = 50e-9
FIRST_EDGE = 25e-9
INPUT_EDGE = 1e-9

# en and rst_n move in the low phase of the clock. A clear that waited for the next rising edge
# would land 15 ns after the input falls, three times the clear bound.
RELEASE_LEAD = 20e-9
DISTURB_LAG = 35e-9
HOLD_CYCLES = 3
FIRST_RELEASE_EDGE = 4
FULL_WAKE = READY_AT + 10
DISTURB_CYCLES = tuple(range(-SYNC_EDGES - 1, READY_AT + 4))

# bounds. Outputs move about 1 ns after their clock edge or after en or rst_n falls at tt.
EDGE_LAG = 5e-9
CLEAR_BOUND = 5e-9
LOW = 0.1
TONE = 10e6
AWAKE_WINDOWS = 4
GAIN_TOLERANCE_DB = 0.5
CM_TOLERANCE = 0.02

Segment = namedtuple("Segment", "input release disturb cycles")


def table(last_cycle):
    """Edges of each output up to and including last_cycle, as (cycle, 1 rising or -1 falling)."""
    edges = {name: [(0, 1)] for name in ("bias_en", *GROUPS, "mute")}
    edges["mute"].append((MUTE_END, -1))
    for name, cycle in zip(GROUPS, GEAR_END):
        edges[name].append((cycle, -1))
    edges["ready"] = [(READY_AT, 1)]
    return {name: [edge for edge in edges[name] if edge[0] <= last_cycle] for name in OUTPUTS}


def clock_edge(index):
    return FIRST_EDGE + index * PERIOD


def schedule(toggled):
    """One full wake, then one wake cut short by the toggled input after each cycle of DISTURB_CYCLES."""
    if toggled not in INPUTS:
        raise MeasureError(f"no input named {toggled}")
    segments = []
    start = FIRST_RELEASE_EDGE
    for cycles in (FULL_WAKE, *DISTURB_CYCLES):
        release = clock_edge(start) - RELEASE_LEAD
        disturb = clock_edge(start + SYNC_EDGES + cycles) + DISTURB_LAG
        segments.append(Segment(toggled, release, disturb, cycles))
        start += SYNC_EDGES + cycles + 1 + HOLD_CYCLES
    return segments


def stop_time(segments):
    return segments[-1].disturb + (HOLD_CYCLES + 1) * PERIOD


def pwl(segments, high):
    """PWL points of the toggled input in ns, high given as a deck expression such as {vdd}."""
    points = [(0.0, "0")]
    for segment in segments:
        points += [(segment.release, "0"), (segment.release + INPUT_EDGE, high),
                   (segment.disturb, high), (segment.disturb + INPUT_EDGE, "0")]
    words = [f"{time * 1e9:.3f}n {level}" for time, level in points]
    return "\n+ ".join(" ".join(words[index:index + 6]) for index in range(0, len(words), 6))


def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, each with 1 rising or -1 falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


def input_edge(time, value, level, planned, direction, name):
    for moment, sense in crossings(time, value, level):
        if sense == direction and planned <= moment <= planned + 2 * INPUT_EDGE:
            return moment
    raise MeasureError(f"{name} does not {'rise' if direction > 0 else 'fall'} at {planned * 1e9:.1f} ns")


def peak(time, value, start, stop):
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    return float(max(np.max(ends), np.max(inside) if inside.size else -math.inf))


def describe(edges):
    if not edges:
        return "no edge"
    words = []
    for cycle, sense in edges:
        verb = "rises" if sense > 0 else "falls"
        words.append(f"{verb} before the first gated edge" if cycle is None else f"{verb} in cycle {cycle}")
    return ", ".join(words)


def check_table(time, waves, segment, release, disturb, level, label):
    failures = []
    clock = [moment for moment, sense in crossings(time, waves["clk_gated"], level)
             if sense > 0 and release < moment < disturb]
    count = SYNC_EDGES + segment.cycles + 1
    if len(clock) != count:
        failures.append(f"{label}: the gated clock has {len(clock)} rising edges, {count} expected")
    expected = table(segment.cycles)
    for name in OUTPUTS:
        seen, late = [], []
        for moment, sense in crossings(time, waves[name], level):
            if not release < moment < disturb:
                continue
            index = bisect.bisect_right(clock, moment) - 1
            seen.append((index - SYNC_EDGES if index >= 0 else None, sense))
            if index >= 0 and moment - clock[index] > EDGE_LAG:
                late.append(f"{(moment - clock[index]) * 1e9:.1f} ns")
        if seen != expected[name]:
            failures.append(f"{label}: {name} {describe(seen)} (table: {describe(expected[name])})")
        if late:
            failures.append(f"{label}: {name} moves {', '.join(late)} after its clock edge, "
                            f"more than {EDGE_LAG * 1e9:.0f} ns")
    return failures


def check_order(time, waves, release, disturb, level, label):
    falls = {}
    for name in GROUPS:
        moments = [moment for moment, sense in crossings(time, waves[name], level)
                   if sense < 0 and release < moment < disturb]
        if not moments:
            return [f"{label}: {name} never falls, so the gear order cannot be judged"]
        falls[name] = moments[0]
    order = sorted(GROUPS, key=lambda name: falls[name])
    steps = [falls[order[index + 1]] - falls[order[index]] for index in range(len(order) - 1)]
    if tuple(order) != GROUPS or min(steps) <= 0:
        return [f"{label}: the groups fall in the order {', '.join(order)}, not fast1 to fast4 one after another"]
    return []


def check_ready_last(time, waves, release, disturb, low, required, label):
    starts = [moment for moment, sense in crossings(time, waves["ready"], low)
              if sense > 0 and release < moment < disturb]
    if not starts:
        missing = f"{label}: ready never starts to rise, so its order against the groups cannot be judged"
        return [missing] if required else []
    failures = []
    for name in GROUPS:
        value = float(np.interp(starts[0], time, waves[name]))
        if value > low:
            failures.append(f"{label}: ready starts to rise while {name} is at {value:.2f} V at the model")
    return failures


def check_awake(time, waves, release, disturb, level, settled, label):
    starts = [moment for moment, sense in crossings(time, waves["ready"], level)
              if sense > 0 and release < moment < disturb]
    if not starts or disturb - starts[0] < AWAKE_WINDOWS / TONE:
        return [f"{label}: no {AWAKE_WINDOWS / TONE * 1e9:.0f} ns with ready high to judge the output in"]
    gain_settled, cm_settled = settled
    output = waves["outp"] - waves["outn"]
    source = waves["sp"] - waves["sn"]
    common = (waves["outp"] + waves["outn"]) / 2
    failures = []
    for window in range(AWAKE_WINDOWS):
        stop = starts[0] + (window + 1) / TONE
        gain = 20 * math.log10(tone_amplitude(time, output, stop, TONE) / tone_amplitude(time, source, stop, TONE))
        cm = window_mean(time, common, stop, 1 / TONE)
        after = f"{window / TONE * 1e9:.0f} ns after ready"
        if abs(gain - gain_settled) > GAIN_TOLERANCE_DB:
            failures.append(f"{label}: gain {gain:.2f} dB from {after}, settled {gain_settled:.2f} dB")
        if abs(cm / cm_settled - 1) > CM_TOLERANCE:
            failures.append(f"{label}: output common mode {cm:.3f} V from {after}, settled {cm_settled:.3f} V")
    return failures


def check_clear(time, waves, disturb, until, low, label):
    failures = []
    for name in OUTPUTS:
        highest = peak(time, waves[name], disturb + CLEAR_BOUND, until)
        if highest > low:
            failures.append(f"{label}: {name} reaches {highest:.2f} V from {CLEAR_BOUND * 1e9:.0f} ns after the fall "
                            f"until the next release")
    return failures


def check(time, waves, segments, vdd, settled):
    """Failed checks of one run, each a line, and the number of checks made."""
    time = np.asarray(time, dtype=float)
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise MeasureError(f"waveforms missing: {', '.join(missing)}")
    if time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise MeasureError("time is not a sorted run of finite values")
    waves = {name: np.asarray(waves[name], dtype=float) for name in WAVES}
    for name, value in waves.items():
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"waveform {name} is not as long as time or is not finite")
    if time[-1] < stop_time(segments) - PERIOD:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before its last segment")
    level, low = vdd / 2, LOW * vdd
    failures, checks = [], 0

    before = segments[0].release
    for name in OUTPUTS:
        checks += 1
        if peak(time, waves[name], 0.0, before) > low:
            failures.append(f"{segments[0].input} run: {name} is high before the first release")

    for number, segment in enumerate(segments):
        label = f"{segment.input} low after cycle {segment.cycles}"
        toggled = waves[segment.input]
        release = input_edge(time, toggled, level, segment.release, 1, segment.input)
        disturb = input_edge(time, toggled, level, segment.disturb, -1, segment.input)
        until = segments[number + 1].release if number + 1 < len(segments) else float(time[-1])
        failures += check_table(time, waves, segment, release, disturb, level, label)
        checks += 1 + 2 * len(OUTPUTS)
        if segment.cycles >= GEAR_END[-1]:
            failures += check_order(time, waves, release, disturb, level, label)
            checks += 1
        failures += check_ready_last(time, waves, release, disturb, low, segment.cycles >= READY_AT, label)
        checks += len(GROUPS)
        if segment.cycles == FULL_WAKE:
            failures += check_awake(time, waves, release, disturb, level, settled, label)
            checks += 2 * AWAKE_WINDOWS
        failures += check_clear(time, waves, disturb, until, low, label)
        checks += len(OUTPUTS)
    return failures, checks
