import numpy as np
import pytest

from storvga import model
from storvga.measure import MeasureError

KNOWN = {
    "gain_max_db": 43.0,
    "load_ratio": 0.2,
    "triode_k": 50.0,
    "triode_vt": 1.15,
    "triode_alpha": 1.7,
    "triode_knee": 0.06,
    "vlim": 1.32,
    "vlim_knee": 0.005,
}


def test_gain_fit_recovers_a_known_curve():
    vctrl = np.linspace(0, 1.8, 25)
    gain = model.gain_curve_db(KNOWN, vctrl)
    fitted = model.fit_gain(vctrl, gain, 1.3)
    assert np.max(np.abs(model.gain_curve_db(fitted, vctrl) - gain)) < 0.05
    assert fitted["gain_max_db"] == pytest.approx(43.0, abs=0.05)
    assert fitted["vlim"] == pytest.approx(1.32, abs=0.03)


def test_gain_curve_falls_with_control():
    gain = model.gain_curve_db(KNOWN, [0.0, 1.8])
    assert gain[0] == pytest.approx(43.0, abs=0.01)
    assert gain[1] < 0
    doubled = dict(KNOWN, gain_max_db=KNOWN["gain_max_db"] + 6.02)
    assert model.gain_curve_db(doubled, [0.0])[0] - gain[0] == pytest.approx(6.02, abs=0.01)


def test_gain_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        model.fit_gain([0, 1, 2], [40, 30, 20], 1.3)
    with pytest.raises(MeasureError):
        model.fit_gain(np.linspace(1.8, 0, 25), np.linspace(-20, 40, 25), 1.3)
    with pytest.raises(MeasureError):
        model.fit_gain(np.linspace(0, 1.8, 25), [float("nan")] * 25, 1.3)


def test_pole_fit_recovers_a_known_response():
    known = {"pole_hz": 320e6, "pole_q": 0.65, "shelf_pole_hz": 50e6, "shelf_zero_hz": 60e6}
    frequency = np.logspace(2, 9.5, 300)
    gain = 40 + 20 * np.log10(np.abs(model.chain_response(known, frequency)))
    fitted = model.fit_poles(frequency, gain)
    assert fitted["pole_hz"] == pytest.approx(320e6, rel=0.02)
    assert fitted["pole_q"] == pytest.approx(0.65, rel=0.02)


def test_pole_fit_needs_the_roll_off():
    frequency = np.logspace(2, 8, 100)
    with pytest.raises(MeasureError):
        model.fit_poles(frequency, np.full(100, 40.0))
    with pytest.raises(MeasureError):
        model.fit_poles(frequency[::-1], np.full(100, 40.0))


def test_gears_in_drop_order():
    # normal 40 kHz; group 4 adds 3x, group 3 5x, group 2 12x, group 1 29x
    corners = [40e3, 160e3, 360e3, 840e3, 2000e3]
    params = model.fit_gears(corners)
    assert params["loop_hz"] == 40e3
    assert params["gear4"] == pytest.approx(3)
    assert params["gear3"] == pytest.approx(5)
    assert params["gear2"] == pytest.approx(12)
    assert params["gear1"] == pytest.approx(29)


def test_gears_reject_wrong_order_or_count():
    with pytest.raises(MeasureError):
        model.fit_gears([2000e3, 840e3, 360e3, 160e3, 40e3])
    with pytest.raises(MeasureError):
        model.fit_gears([40e3, 160e3, 360e3])


def test_tanh_limit_from_compression():
    ratio = model.tanh_compression_ratio()
    phase = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    limit = 0.3
    swing = model.swing_from_compression(ratio * limit)
    assert swing == pytest.approx(limit, rel=1e-6)
    # drive at that point really loses 1 dB
    for drive in np.linspace(0.1, 3, 300):
        fundamental = 2 * np.mean(limit * np.tanh(drive * np.sin(phase)) * np.sin(phase))
        if fundamental >= ratio * limit:
            assert 20 * np.log10(drive * limit / fundamental) == pytest.approx(1.0, abs=0.05)
            break
    with pytest.raises(MeasureError):
        model.swing_from_compression(-0.1)


def test_ramp_time_of_a_first_order_rise():
    time = np.linspace(0, 2e-6, 20001)
    tau = 200e-9
    start = 300e-9
    value = np.where(time < start, 0.0, 3e-3 * (1 - np.exp(-(time - start) / tau)))
    assert model.ramp_time(time, value, start, 1.5e-6, 2e-6) == pytest.approx(tau, rel=0.01)
    # a glitch early in the rise is passed over
    glitch = value.copy()
    glitch[(time > 305e-9) & (time < 310e-9)] = 3e-3
    assert model.ramp_time(time, glitch, start, 1.5e-6, 2e-6) == pytest.approx(tau, rel=0.01)
    # a falling value is timed as well
    assert model.ramp_time(time, -value, start, 1.5e-6, 2e-6) == pytest.approx(tau, rel=0.01)


def test_ramp_time_fails_without_a_rise():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        model.ramp_time(time, np.zeros_like(time), 300e-9, 1.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        model.ramp_time(time, np.ones_like(time), 300e-9, 2.5e-6, 3e-6)


def test_window_average():
    time = np.linspace(0, 1, 1001)
    assert model.window_average(time, 2 * time, 0.2, 0.4) == pytest.approx(0.6, rel=1e-6)
    with pytest.raises(MeasureError):
        model.window_average(time, time, 2, 3)


def test_model_card_lists_every_parameter():
    params = {name: 1.0 for name in model.PARAMETERS}
    card = model.model_card("vga", params)
    assert card.startswith(".model vga storvga_model ")
    assert all(f" {name}=" in card for name in model.PARAMETERS)
    del params["ramp_s"]
    with pytest.raises(MeasureError):
        model.model_card("vga", params)


def test_parameters_match_the_verilog_a():
    with open("veriloga/storvga.va") as handle:
        text = handle.read()
    declared = {line.split()[2] for line in text.splitlines() if line.strip().startswith("parameter real")}
    assert declared == set(model.PARAMETERS)


def test_band_edges_of_a_band_pass():
    frequency = np.logspace(2, 10, 801)
    s = 2j * np.pi * frequency
    low, high = 45e3, 180e6
    response = (s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * high))
    gain = 40 + 20 * np.log10(np.abs(response))
    edges = model.band_edges(frequency, gain)
    assert edges[0] == pytest.approx(low, rel=0.01)
    assert edges[1] == pytest.approx(high, rel=0.01)
    with pytest.raises(MeasureError):
        model.band_edges(frequency[frequency > 1e6], gain[frequency > 1e6])
    with pytest.raises(MeasureError):
        model.band_edges(frequency[::-1], gain[::-1])
