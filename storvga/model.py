"""Parameters of the Verilog-A model (veriloga/storvga.va), fitted from block-bench data."""

import itertools
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from storvga.measure import MeasureError, _finite

GEARS = 4


def _softplus(value, knee):
    return knee * np.logaddexp(0.0, value / knee)


def gain_curve_db(params, vctrl):
    """Gain of the model against vctrl, as the model computes it."""
    vctrl = np.asarray(vctrl, dtype=float)
    vtri = vctrl - _softplus(vctrl - params["vlim"], params["vlim_knee"])
    overdrive = _softplus(vtri - params["triode_vt"], params["triode_knee"])
    element = params["triode_k"] * overdrive ** params["triode_alpha"]
    ratio = params["load_ratio"]
    stage = (1 / (1 + element) - ratio) / (1 - ratio)
    return params["gain_max_db"] + 80 * np.log10(np.maximum(np.abs(stage), 1e-12))


GAIN_NAMES = ["gain_max_db", "load_ratio", "triode_k", "triode_vt", "triode_alpha", "triode_knee", "vlim", "vlim_knee"]
GAIN_LOW = [0, 0.01, 1e-3, 0, 1, 2e-3, 0, 1e-3]
GAIN_HIGH = [80, 0.95, 1e4, 3, 4, 0.3, 3, 0.1]


def fit_gain(vctrl, gain_db, vlim_start):
    """Gain against control: least squares in dB from a grid of starts around the measured limit."""
    vctrl = _finite("control voltages", vctrl)
    gain_db = _finite("gains", gain_db)
    if vctrl.shape != gain_db.shape or vctrl.size < len(GAIN_NAMES) + 2:
        raise MeasureError("a gain fit needs one gain for each of at least ten control voltages")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("control voltages must rise")

    def residual(values):
        return gain_curve_db(dict(zip(GAIN_NAMES, values)), vctrl) - gain_db

    best = None
    for scale, alpha in itertools.product([10, 50], [1.5, 2.5]):
        ratio, below, knee = 0.2, 0.3, 0.04
        start = [gain_db[0], ratio, scale, max(vlim_start - below, 0.01), alpha, knee, vlim_start, 0.005]
        start = np.clip(start, np.array(GAIN_LOW) + 1e-9, np.array(GAIN_HIGH) - 1e-9)
        result = least_squares(residual, start, bounds=(GAIN_LOW, GAIN_HIGH))
        if best is None or result.cost < best.cost:
            best = result
    return dict(zip(GAIN_NAMES, (float(value) for value in best.x)))


def chain_response(params, frequency):
    """Doublet and two equal second-order sections, normalised to 1 at low frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole = 2 * np.pi * params["pole_hz"]
    section = 1 + s / (pole * params["pole_q"]) + (s / pole) ** 2
    doublet = (1 + s / (2 * np.pi * params["shelf_zero_hz"])) / (1 + s / (2 * np.pi * params["shelf_pole_hz"]))
    return doublet / section ** 2


POLE_NAMES = ["pole_hz", "pole_q", "shelf_pole_hz", "shelf_zero_hz"]


def fit_poles(frequency, gain_db, reference_hz=10e6, depth_db=12):
    """Chain poles from the response at maximum gain, above the loop corner and down to depth_db."""
    frequency = _finite("frequencies", frequency)
    gain_db = _finite("gains", gain_db)
    if frequency.shape != gain_db.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a response needs rising frequencies and one gain each")
    if not frequency[0] < reference_hz < frequency[-1]:
        raise MeasureError(f"the response does not span {reference_hz:g} Hz")
    reference = np.interp(reference_hz, frequency, gain_db)
    above = frequency > reference_hz / 3
    below = np.nonzero(above & (gain_db < reference - depth_db))[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls {depth_db} dB below its {reference_hz:g} Hz gain")
    chosen = above & (np.arange(frequency.size) < below[0])
    scale = 1e9

    def residual(values):
        params = dict(zip(POLE_NAMES, [values[0] * scale, values[1], values[2] * scale, values[3] * scale]))
        return 20 * np.log10(np.abs(chain_response(params, frequency[chosen]))) - (gain_db[chosen] - reference)

    result = least_squares(residual, [0.3, 0.6, 0.05, 0.06], bounds=([1e-3, 0.3, 1e-3, 1e-3], [20, 3, 20, 20]))
    values = result.x
    return dict(zip(POLE_NAMES, [float(values[0] * scale), float(values[1]), float(values[2] * scale), float(values[3] * scale)]))


def fit_gears(corners_hz):
    """Loop corner in normal mode and what each fast group adds, relative to it.

    corners_hz[n] is the corner with groups GEARS - n + 1 to GEARS on (n = 0: normal mode,
    n = GEARS: every group on), the order in which the sequencer drops them."""
    corners = _finite("loop corners", corners_hz)
    if corners.size != GEARS + 1:
        raise MeasureError(f"expected {GEARS + 1} loop corners, found {corners.size}")
    if corners[0] <= 0 or np.any(np.diff(corners) <= 0):
        raise MeasureError("loop corners must be positive and rise as groups come on")
    params = {"loop_hz": float(corners[0])}
    for count in range(1, GEARS + 1):
        group = GEARS - count + 1
        params[f"gear{group}"] = float((corners[count] - corners[count - 1]) / corners[0])
    return params


def tanh_compression_ratio(drop_db=1.0):
    """Fundamental output amplitude, relative to the limit, where a tanh limiter has compressed by drop_db."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def loss(drive):
        fundamental = 2 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase))
        return 20 * np.log10(drive / fundamental) - drop_db

    drive = brentq(loss, 1e-3, 20)
    return float(2 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase)))


def swing_from_compression(p1db_amplitude):
    """Limit of the model's tanh output stage from the measured 1 dB compression amplitude."""
    if not math.isfinite(p1db_amplitude) or p1db_amplitude <= 0:
        raise MeasureError(f"compression amplitude {p1db_amplitude} is not a positive number")
    return p1db_amplitude / tanh_compression_ratio()


def ramp_time(time, value, start, settled_from, settled_to, share=1 - math.exp(-1)):
    """First-order time constant of a rise that begins at start, from the last crossing of share of
    its settled value before the settled window, so that a glitch early in the rise is passed over."""
    time = _finite("times", time)
    value = _finite("values", value)
    if time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("a ramp needs rising times and one value each")
    window = (time >= settled_from) & (time <= settled_to)
    if not window.any() or settled_from <= start:
        raise MeasureError("no samples in the settled window, or the window starts before the rise")
    initial = np.interp(start, time, value)
    settled = float(np.mean(value[window]))
    if abs(settled - initial) <= 1e-9 * max(abs(settled), 1e-12) or settled == initial:
        raise MeasureError("the value does not move after the start")
    target = initial + share * (settled - initial)
    short = np.nonzero((time >= start) & (time < settled_from) & ((value - target) * np.sign(settled - initial) < 0))[0]
    if short.size == 0:
        raise MeasureError("the value is past its share of the settled value at the start")
    before = short[-1]
    index = before + 1
    if time[index] >= settled_from:
        raise MeasureError("the value never reaches its share of the settled value before the settled window")
    crossing = time[before] + (target - value[before]) * (time[index] - time[before]) / (value[index] - value[before])
    return float(-(crossing - start) / math.log(1 - share))


def band_edges(frequency, gain_db, reference_hz=10e6):
    """Lower and upper -3 dB frequencies about the gain at reference_hz, interpolated in log frequency."""
    frequency = _finite("frequencies", frequency)
    gain_db = _finite("gains", gain_db)
    if frequency.shape != gain_db.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a response needs rising frequencies and one gain each")
    reference = np.interp(reference_hz, frequency, gain_db)
    edges = []
    for side in (-1, 1):
        # walk out from the reference to the first point 3 dB down
        order = np.nonzero(frequency < reference_hz)[0][::-1] if side < 0 else np.nonzero(frequency > reference_hz)[0]
        down = [index for index in order if gain_db[index] < reference - 3]
        if not down:
            raise MeasureError("the response has no -3 dB point on one side")
        outside = down[0]
        inside = outside + 1 if side < 0 else outside - 1
        share = (reference - 3 - gain_db[outside]) / (gain_db[inside] - gain_db[outside])
        log_f = np.log(frequency[outside]) + share * (np.log(frequency[inside]) - np.log(frequency[outside]))
        edges.append(float(np.exp(log_f)))
    return edges[0], edges[1]


def window_average(time, value, start, stop):
    time = _finite("times", time)
    value = _finite("values", value)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def model_card(name, params):
    """A .model line for the compiled model with every parameter given."""
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.9g}" for key in PARAMETERS)
    return f".model {name} storvga_model {values}\n"


PARAMETERS = GAIN_NAMES + POLE_NAMES + ["loop_hz"] + [f"gear{group}" for group in range(1, GEARS + 1)] + [
    "out_cm",
    "out_swing",
    "i_active",
    "i_down",
    "ramp_s",
    "iref_r",
]
