import math
import os

import numpy as np
import pytest

from storvga import runfiles, sequence
from storvga.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
GAIN_DB = 42.9
CM = 0.42
STEP = 0.1e-9
RAMP = 0.4e-9


def read_edges(name):
    edges = {net: [] for net in sequence.OUTPUTS}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            net, sense, moment = line.split()
            edges[net].append((float(moment) * 1e-9, 1 if sense == "rise" else -1))
    return edges


def square(time, edges):
    """A rail-to-rail net that starts low and crosses half the supply at each edge."""
    points_t, points_v = [0.0], [0.0]
    for moment, sense in sorted(edges):
        start, stop = (0.0, VDD) if sense > 0 else (VDD, 0.0)
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [start, stop]
    return np.interp(time, points_t, points_v)


def run(edges, segment):
    """Waveforms of one wake: the bench's en and gated clock around the given output edges."""
    time = np.arange(0.0, sequence.stop_time([segment]), STEP)
    release = segment.release + sequence.INPUT_EDGE / 2
    disturb = segment.disturb + sequence.INPUT_EDGE / 2
    clock = []
    for index in range(200):
        rise = sequence.clock_edge(index) + sequence.INPUT_EDGE / 2
        if release < rise < disturb:
            clock += [(rise, 1), (rise + sequence.PERIOD / 2, -1)]
    source = 0.25e-3 * np.sin(2 * math.pi * sequence.TONE * time)
    output = 10 ** (GAIN_DB / 20) * source
    waves = {
        "en": square(time, [(release, 1), (disturb, -1)]),
        "rst_n": np.full_like(time, VDD),
        "clk_gated": square(time, clock),
        "sp": 0.9 + source / 2,
        "sn": 0.9 - source / 2,
        "outp": CM + output / 2,
        "outn": CM - output / 2,
    }
    waves.update({net: square(time, edges[net]) for net in sequence.OUTPUTS})
    return time, waves


def judge(edges, settled=(GAIN_DB, CM), segment=None):
    segment = segment or sequence.schedule("en")[0]
    time, waves = run(edges, segment)
    return sequence.check(time, waves, [segment], VDD, settled)[0]


def moved(edges, net, index, shift):
    changed = {key: list(value) for key, value in edges.items()}
    moment, sense = changed[net][index]
    changed[net][index] = (moment + shift, sense)
    return changed


def test_table_follows_the_datasheet():
    full = sequence.table(40)
    assert full["mute"] == [(0, 1), (6, -1)]
    assert [full[net][1][0] for net in sequence.GROUPS] == [21, 24, 26, 28]
    assert full["ready"] == [(30, 1)]
    cut = sequence.table(24)
    assert cut["fast2"] == [(0, 1), (24, -1)] and cut["fast3"] == [(0, 1)] and cut["ready"] == []
    assert all(edges == [] for edges in sequence.table(-1).values())


def test_schedule_places_every_cut_in_the_low_phase():
    segments = sequence.schedule("rst_n")
    assert segments[0].release == pytest.approx(205e-9)
    assert segments[0].disturb == pytest.approx(2360e-9)
    assert [segment.cycles for segment in segments[1:]] == list(range(-3, 34))
    for segment in segments:
        phase = (segment.disturb - sequence.FIRST_EDGE) % sequence.PERIOD
        assert phase == pytest.approx(35e-9)
    assert "205.000n 0 206.000n {vdd}" in sequence.pwl(segments, "{vdd}")
    with pytest.raises(MeasureError):
        sequence.schedule("clk")


def test_crossings_and_peak_on_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = sequence.crossings(time, np.array([0.0, 1.0, 0.0, 1.0]), 0.25)
    assert found == [(0.25, 1), (1.75, -1), (2.25, 1)]
    assert sequence.peak(time, np.array([0.0, 1.0, 0.2, 0.0]), 0.5, 3.0) == pytest.approx(1.0)
    assert sequence.peak(time, np.array([0.0, 0.2, 1.0, 0.0]), 0.5, 3.0) == pytest.approx(1.0)
    assert sequence.peak(time, np.array([0.0, 0.2, 1.0, 0.0]), 0.5, 1.5) == pytest.approx(0.6)


def test_a_wake_by_the_table_passes():
    assert judge(read_edges("seq_wake_edges.txt")) == []


def test_swapped_gears_fail():
    edges = read_edges("seq_wake_edges.txt")
    edges["fast2"][1], edges["fast3"][1] = edges["fast3"][1], edges["fast2"][1]
    failures = judge(edges)
    assert any("fast2 rises in cycle 0, falls in cycle 26" in line for line in failures)
    assert any("fast3 rises in cycle 0, falls in cycle 24" in line for line in failures)
    assert any("order fast1, fast3, fast2, fast4" in line for line in failures)


def test_one_cycle_late_or_early_fails():
    edges = read_edges("seq_wake_edges.txt")
    late = judge(moved(edges, "mute", 1, sequence.PERIOD))
    assert late == ["en low after cycle 40: mute rises in cycle 0, falls in cycle 7 "
                    "(table: rises in cycle 0, falls in cycle 6)"]
    early = judge(moved(edges, "ready", 0, -2 * sequence.PERIOD))
    assert any("ready rises in cycle 28" in line for line in early)
    assert any("ready starts to rise while fast4" in line for line in early)


def test_an_edge_off_the_clock_fails():
    failures = judge(moved(read_edges("seq_wake_edges.txt"), "fast4", 1, 8e-9))
    assert failures == ["en low after cycle 40: fast4 moves 8.8 ns after its clock edge, more than 5 ns"]


def test_a_slow_clear_fails():
    edges = read_edges("seq_wake_edges.txt")
    assert judge(moved(edges, "bias_en", 1, 3e-9)) == []
    failures = judge(moved(edges, "bias_en", 1, 6e-9))
    assert len(failures) == 1 and "bias_en reaches" in failures[0]


def test_a_wake_cut_short_clears_every_output():
    cut = sequence.Segment("en", 205e-9, sequence.clock_edge(18) + sequence.DISTURB_LAG, 12)
    edges = {net: [edge for edge in value if edge[0] < cut.disturb]
             for net, value in read_edges("seq_wake_edges.txt").items()}
    for net in ("bias_en", *sequence.GROUPS):
        edges[net].append((961.4e-9, -1))
    assert judge(edges, segment=cut) == []
    edges["fast3"].pop()
    failures = judge(edges, segment=cut)
    assert len(failures) == 1 and failures[0].startswith("en low after cycle 12: fast3 reaches 1.80 V")


def test_gain_or_common_mode_away_from_settled_fails():
    edges = read_edges("seq_wake_edges.txt")
    halved = judge(edges, settled=(GAIN_DB + 6.02, CM))
    assert len(halved) == sequence.AWAKE_WINDOWS and all("gain 42.90 dB" in line for line in halved)
    assert judge(edges, settled=(GAIN_DB + 0.3, CM)) == []
    shifted = judge(edges, settled=(GAIN_DB, CM * 1.05))
    assert len(shifted) == sequence.AWAKE_WINDOWS and all("common mode" in line for line in shifted)


def test_missing_or_garbled_input_fails():
    segment = sequence.schedule("en")[0]
    time, waves = run(read_edges("seq_wake_edges.txt"), segment)
    for broken in (
        {key: value for key, value in waves.items() if key != "mute"},
        dict(waves, ready=waves["ready"][:-1]),
        dict(waves, outp=np.where(time > 1e-6, np.nan, waves["outp"])),
        dict(waves, en=np.zeros_like(time)),
    ):
        with pytest.raises(MeasureError):
            sequence.check(time, broken, [segment], VDD, (GAIN_DB, CM))
    with pytest.raises(MeasureError):
        sequence.check(time[time < 2e-6], {key: value[time < 2e-6] for key, value in waves.items()}, [segment], VDD,
                       (GAIN_DB, CM))


def test_wrdata_reader_needs_every_name_and_a_clean_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time en ready\n 0 0 0\n 1e-9 1.8 0\n")
    time, columns = runfiles.named_columns(str(path), ["ready", "en"])
    assert list(time) == [0, 1e-9] and list(columns["en"]) == [0, 1.8]
    with pytest.raises(MeasureError):
        runfiles.named_columns(str(path), ["en", "mute"])
    for name in ("seq_garbled.txt", "seq_no_header.txt", "none.txt"):
        with pytest.raises(MeasureError):
            runfiles.named_columns(os.path.join(CASES, name), ["en"])
