"""Fit of the real-number model's parameters to the transistor runs."""
import math

import numpy as np

CHECK_VC = 0.6  # V, where the model is compared with the transistors, never a fit point
CHECK_VCF = 0.6
POINT_TOLERANCE = 1e-3  # V
CARRIER_GHZ = 4.0

# starting grid for the threshold, the slope and the top frequency; the three gains are linear
THRESHOLDS = np.linspace(0.0, 0.8, 41)
SLOPES = np.geomspace(0.02, 0.2, 15)
TOP_FACTORS = np.geomspace(1.05, 6.0, 25)
REFINE_STEPS = 400
FREE = ("f_max_ghz", "f_floor_ghz", "f_coarse_ghz", "f_fine_ghz", "v_th", "slope_v", "knee")
POSITIVE = [0, 1, 2, 3, 5, 6]


class FitError(Exception):
    pass


def softsquare(volts, threshold, slope):
    # Square law above threshold, exponential below, as in a MOSFET's drain current.
    x = (np.asarray(volts, dtype=float) - threshold) / slope
    return (slope * np.logaddexp(0.0, x)) ** 2


def starved_ghz(params, vc, vcf):
    return (params["f_floor_ghz"]
            + params["f_coarse_ghz"] * softsquare(vc, params["v_th"], params["slope_v"])
            + params["f_fine_ghz"] * softsquare(vcf, params["v_th"], params["slope_v"]))


def frequency_ghz(params, vc, vcf):
    # The ring runs at the lower of its starved frequency and its inverters' own top frequency,
    # with a knee whose sharpness is fitted.
    knee = params["knee"]
    return (params["f_max_ghz"] ** -knee + starved_ghz(params, vc, vcf) ** -knee) ** (-1.0 / knee)


def _points(points):
    try:
        table = np.array([[float(vc), float(vcf), float(f)] for vc, vcf, f in points])
    except (TypeError, ValueError):
        raise FitError("tuning points must be (VC, VCF, frequency) triples of numbers") from None
    if table.ndim != 2 or len(table) < len(FREE) + 1:
        raise FitError(f"{len(table)} tuning points, the fit needs {len(FREE) + 1} or more")
    if not np.all(np.isfinite(table)):
        raise FitError("a tuning point is not a finite number")
    if np.any(table[:, 2] <= 0):
        raise FitError("a tuning point has no positive frequency")
    near = np.abs(table[:, 0] - CHECK_VC) < POINT_TOLERANCE
    if near.any():
        raise FitError(f"a tuning point at VC = {table[near][0, 0]:g} V: VC = {CHECK_VC} V is "
                       "where the model is checked, so it can't be fitted there")
    if len(np.unique(np.round(table[:, 1], 6))) < 2:
        raise FitError("every tuning point has the same VCF, so the fine gain can't be fitted")
    if len(np.unique(np.round(table[:, 0], 6))) < 4:
        raise FitError("fewer than four values of VC among the tuning points")
    return table


def _relative_errors(values, vc, vcf, measured):
    params = dict(zip(FREE, values))
    return frequency_ghz(params, vc, vcf) / measured - 1.0


def _start(vc, vcf, measured):
    best = None
    for top in measured.max() * TOP_FACTORS:
        starved = 1.0 / (1.0 / measured - 1.0 / top)
        for slope in SLOPES:
            for threshold in THRESHOLDS:
                basis = np.column_stack((np.ones_like(vc), softsquare(vc, threshold, slope),
                                         softsquare(vcf, threshold, slope))) / starved[:, None]
                gains, *_ = np.linalg.lstsq(basis, np.ones_like(vc), rcond=None)
                if np.any(gains < 0):
                    continue
                values = np.array([top, *gains, threshold, slope, 1.0])
                error = float(np.sum(_relative_errors(values, vc, vcf, measured) ** 2))
                if best is None or error < best[0]:
                    best = (error, values)
    if best is None:
        raise FitError("no starting point with a positive floor and rising coarse and fine gains")
    return best[1]


def fit_frequency(points):
    """Fit f(VC, VCF) by least relative error: a grid start, then Levenberg-Marquardt."""
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        return _fit(points)


def _fit(points):
    table = _points(points)
    vc, vcf, measured = table.T
    values = _start(vc, vcf, measured)

    def cost(trial):
        return float(np.sum(_relative_errors(trial, vc, vcf, measured) ** 2))

    damping = 1e-3
    for _ in range(REFINE_STEPS):
        if damping > 1e12:
            break
        errors = _relative_errors(values, vc, vcf, measured)
        jacobian = np.empty((len(errors), len(values)))
        for column in range(len(values)):
            delta = 1e-6 * max(abs(values[column]), 1e-3)
            moved = values.copy()
            moved[column] += delta
            jacobian[:, column] = (_relative_errors(moved, vc, vcf, measured) - errors) / delta
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12),
                               -jacobian.T @ errors)
        trial = values + step
        # every parameter but the threshold stays positive
        if np.all(trial[POSITIVE] > 0) and np.isfinite(cost(trial)) and cost(trial) < cost(values):
            values = trial
            damping *= 0.3
        else:
            damping *= 10.0

    params = {name: float(value) for name, value in zip(FREE, values)}
    params["fit_rms_pct"] = 100 * float(np.sqrt(cost(values) / len(table)))
    return params


def fine_ratio(params):
    """Gain of the fine input over that of the coarse one; both drive devices of one length."""
    return params["f_fine_ghz"] / params["f_coarse_ghz"]


def coarse_for(params, target_ghz=CARRIER_GHZ, vcf=CHECK_VCF, low=0.1, high=1.1, steps=40):
    """VC at which the model gives target_ghz, by bisection."""
    f_low, f_high = frequency_ghz(params, low, vcf), frequency_ghz(params, high, vcf)
    if not f_low < target_ghz < f_high:
        raise FitError(f"the model spans {f_low:.3f} to {f_high:.3f} GHz over VC = {low} to "
                       f"{high} V, which does not hold {target_ghz} GHz")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if frequency_ghz(params, middle, vcf) < target_ghz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ENVELOPE

def envelope_times(t10_ns, t90_ns):
    """Delay and time constant of 1 - exp(-(t - d) / tau) from its 10% and 90% times."""
    if not t90_ns > t10_ns:
        raise FitError(f"the envelope's 90% time {t90_ns:.4f} ns is not after its 10% time "
                       f"{t10_ns:.4f} ns")
    tau = (t90_ns - t10_ns) / math.log(9.0)
    return t10_ns + tau * math.log(0.9), tau


def decay_times(t90_ns, t10_ns):
    """Delay and time constant of exp(-(t - d) / tau) from its 90% and 10% times."""
    if not t10_ns > t90_ns:
        raise FitError(f"the decay's 10% time {t10_ns:.4f} ns is not after its 90% time "
                       f"{t90_ns:.4f} ns")
    tau = (t10_ns - t90_ns) / math.log(9.0)
    return t90_ns - tau * math.log(1 / 0.9), tau


# PARAMETER FILE

NAMES = ("f_max_ghz", "f_floor_ghz", "f_coarse_ghz", "f_fine_ghz", "v_th", "slope_v", "knee",
         "delay_ns", "rise_ns",
         "off_delay_ns", "fall_ns", "amp_i_mv", "amp_q_mv", "quad_deg")


def phase_name(symbol, prior):
    return f"phase_{symbol}_after_{prior}"


def write_params(path, params, phases, header):
    """phases maps (symbol, prior) as 0 to 3, symbol = 2 b0 + b1, to degrees."""
    lines = [f"# {line}" for line in header]
    for name in NAMES:
        value = params.get(name)
        if value is None or not math.isfinite(value):
            raise FitError(f"parameter {name} has no finite value")
        lines.append(f"{name} {value:.9g}")
    for symbol in range(4):
        for prior in range(4):
            if (symbol, prior) not in phases:
                raise FitError(f"no phase for symbol {symbol} after symbol {prior}")
            lines.append(f"{phase_name(symbol, prior)} {phases[symbol, prior]:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise FitError(f"{path}:{number}: expected a name and a value")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values
