"""Parameters of the regulator model from block simulations at one corner.

The decks simulate the core, the pass cell, the divider and the window
comparator as the netlist that signoff hands over (the extracted core where
it is drawn). Each fit below turns one sweep into model parameters.
"""

import math

K_BOLTZMANN_OVER_Q = 8.617333e-5

# pass currents of the load step's two ends, with the divider on top
LIGHT_A = 0.1e-3
HEAVY_A = 20e-3
MIDDLE_A = 1e-3


class ExtractError(Exception):
    pass


def thermal_voltage(temperature_c):
    return K_BOLTZMANN_OVER_Q * (temperature_c + 273.15)


# pass device

def ekv_current(vsg, i_spec, v_th, slope, u_t):
    exponent = (vsg - v_th) / (2 * slope * u_t)
    level = exponent if exponent > 40 else math.log1p(math.exp(exponent))
    return i_spec * level * level


def ekv_vsg(current, i_spec, v_th, slope, u_t):
    root = math.sqrt(current / i_spec)
    level = root if root > 40 else math.log(math.expm1(root))
    return v_th + 2 * slope * u_t * level


def ekv_gm(current, i_spec, slope, u_t):
    root = math.sqrt(current / i_spec)
    return math.sqrt(current * i_spec) * (1 - math.exp(-root)) / (slope * u_t)


def fit_ekv(vsg, current, u_t, low=1e-6, high=30e-3):
    """i_spec, v_th and slope of the saturated ekv law, fitted on vsg between low and high current."""
    points = [(v, i) for v, i in zip(vsg, current) if low <= i <= high]
    if len(points) < 10:
        raise ExtractError(f"only {len(points)} pass points between {low:g} and {high:g} A")

    def error(i_spec, slope):
        levels = [2 * slope * u_t * math.log(math.expm1(math.sqrt(i / i_spec))) for _, i in points]
        v_th = sum(v - level for (v, _), level in zip(points, levels)) / len(points)
        return sum((v - v_th - level) ** 2 for (v, _), level in zip(points, levels)), v_th

    best = None
    for slope_step in range(0, 121):
        slope = 1.0 + slope_step * 0.0125
        for spec_step in range(0, 81):
            i_spec = 10 ** (-5 + spec_step * 0.05)
            total, v_th = error(i_spec, slope)
            if best is None or total < best[0]:
                best = (total, i_spec, v_th, slope)

    # refine around the grid point
    _, i_spec, v_th, slope = best
    for _ in range(40):
        improved = False
        for spec_factor, slope_step in ((1.02, 0), (1 / 1.02, 0), (1, 0.002), (1, -0.002)):
            trial_spec, trial_slope = i_spec * spec_factor, slope + slope_step
            total, trial_v_th = error(trial_spec, trial_slope)
            if total < best[0]:
                best = (total, trial_spec, trial_v_th, trial_slope)
                i_spec, v_th, slope = trial_spec, trial_v_th, trial_slope
                improved = True
        if not improved:
            break
    rms_mv = math.sqrt(best[0] / len(points)) * 1e3
    return i_spec, v_th, slope, rms_mv


def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if min(x0, x1) <= x <= max(x0, x1) and x0 != x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ExtractError(f"{x:g} lies outside the sweep")


def channel_modulation(current_near, current_far, vsd_near, vsd_far):
    """lambda of i = i0 (1 + lambda vsd) from two currents at one vsg."""
    if current_near <= 0 or current_far <= 0 or vsd_near == vsd_far:
        raise ExtractError("channel modulation needs two positive currents at two vsd")
    ratio = current_far / current_near
    return (ratio - 1) / (vsd_far - ratio * vsd_near)


# error amplifier

def tanh_limit(current, gm, offset):
    """Limit i_t of i = i_t tanh(gm v / i_t) that passes through current at offset v."""
    if not 0 < current < gm * offset:
        raise ExtractError(f"{current:g} A at {offset:g} V does not fit a tanh of gm {gm:g}")
    low, high = current, 1e3 * current
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(gm * offset / middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ea_transfer(fb, current):
    """Tail current, gm and the fb of zero output current, from an output current sweep against fb.

    The tail current is the limit of the tanh law through each end of the sweep, averaged.
    """
    if len(fb) < 10 or len(fb) != len(current):
        raise ExtractError("ea sweep is too short or uneven")
    if any(later <= earlier for earlier, later in zip(fb, fb[1:])):
        raise ExtractError("ea sweep's fb does not increase")
    if current[-1] <= 0 or current[0] >= 0:
        raise ExtractError("ea output current does not run from sinking to sourcing")
    for index in range(len(fb) - 1):
        if current[index] <= 0 < current[index + 1]:
            zero = fb[index] + (fb[index + 1] - fb[index]) * -current[index] / (current[index + 1] - current[index])
            break
    span = 0.002
    gm = (interpolate(fb, current, zero + span) - interpolate(fb, current, zero - span)) / (2 * span)
    source = tanh_limit(current[-1], gm, fb[-1] - zero)
    sink = tanh_limit(-current[0], gm, zero - fb[0])
    return (source + sink) / 2, gm, zero


def ea_floor(gate, sink, knee):
    """Gate voltage below which the amplifier stops sinking: where the current has fallen to half."""
    full = max(sink)
    if full <= 0:
        raise ExtractError("the amplifier never sinks")
    for index in range(len(gate) - 1, 0, -1):
        if sink[index - 1] < full / 2 <= sink[index]:
            half = gate[index - 1] + (gate[index] - gate[index - 1]) * (full / 2 - sink[index - 1]) / (sink[index] - sink[index - 1])
            return half - knee / 2
    raise ExtractError("the sink current never falls to half near gnd")


def output_resistance(gate, current):
    """-dv/di of the amplifier's output, from a short gate sweep."""
    slope = (current[-1] - current[0]) / (gate[-1] - gate[0])
    if slope >= 0:
        raise ExtractError("amplifier output current rises with gate voltage")
    return -1 / slope


# divider and miller network

def miller_branch(impedance, frequency):
    """rz and cc of a series branch from its impedance at one frequency."""
    omega = 2 * math.pi * frequency
    if impedance.real <= 0 or impedance.imag >= 0:
        raise ExtractError(f"miller branch impedance {impedance:g} is not a series rc")
    return impedance.real, -1 / (omega * impedance.imag)


def variable_branch(rz, r_fixed):
    """Resistance that, in parallel with r_fixed, gives rz."""
    if not 0 < rz < r_fixed:
        raise ExtractError(f"rz {rz:g} does not lie between 0 and the fixed resistor's {r_fixed:g}")
    return 1 / (1 / rz - 1 / r_fixed)


def replica_slope(at_none, at_replica, replica_current):
    """Rise of a figure per ampere of replica current, from no replica current and one replica current."""
    if replica_current <= 0:
        raise ExtractError("the replica current must be positive")
    if at_replica <= at_none:
        raise ExtractError(f"{at_replica:g} at the replica current is not above {at_none:g} without it")
    return (at_replica - at_none) / replica_current


def nulling_law(rz_light, rz_heavy, gm_light, gm_heavy):
    """r_z0 and n_z of rz = r_z0 + n_z / gm from two load points."""
    if gm_light == gm_heavy:
        raise ExtractError("the two nulling points have one gm")
    n_z = (rz_light - rz_heavy) / (1 / gm_light - 1 / gm_heavy)
    if n_z <= 0:
        raise ExtractError("rz does not fall as gm rises")
    return rz_light - n_z / gm_light, n_z


def phase_capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ExtractError("the transistors' undershoot is not positive")
    return (model - transistors) / transistors * 100


def sv_parameters(parameters):
    """Named parameter overrides for regulator_model, one a line."""
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ExtractError(f"parameter {name} is not finite")
    return ",\n".join(f"    .{name}({value:.6e})" for name, value in parameters.items()) + "\n"
