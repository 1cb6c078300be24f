"""Figures of the gaynor benches, from what each deck leaves in its run folder.

Each deck echoes raw scalars as "raw_name = value" into its log and writes
waveforms with wrdata. This script turns them into the figures that the
signoff rows name and prints them as "name = value". It exits non-zero when
an input is missing, garbled or cannot give a figure.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

NOMINAL_V = 0.9
LIGHT_A = 1e-4
HEAVY_A = 20e-3


class MeasureError(Exception):
    pass


# inputs

def read_raw(log_path):
    """raw_name = number lines of a run log, as a dict without the prefix."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"no run log at {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*raw_(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"garbled raw value: {line.strip()}")
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing raw values: " + ", ".join(missing))
    found = [values[name] for name in names]
    if not all(math.isfinite(value) for value in found):
        raise MeasureError("raw value is not finite: " + ", ".join(names))
    return found


def read_columns(path, width):
    """Rows of a wrdata file as lists of floats; every row must have width numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two points")
    return rows


def read_transient(path, count):
    """Time and count signals from wrdata of count transient vectors."""
    rows = read_columns(path, 2 * count)
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{Path(path).name}: time does not increase")
    return time, [[row[2 * index + 1] for row in rows] for index in range(count)]


def read_ac(path, count):
    """Frequency and count complex signals from wrdata of count ac vectors."""
    rows = read_columns(path, 3 * count)
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{Path(path).name}: frequency does not increase")
    return frequency, [[complex(row[3 * index + 1], row[3 * index + 2]) for row in rows] for index in range(count)]


# dc figures

def shift_mv(light_v, heavy_v):
    return (heavy_v - light_v) * 1e3


def regulation_mv_per_ma(light_v, heavy_v, light_a=LIGHT_A, heavy_a=HEAVY_A):
    return (light_v - heavy_v) * 1e3 / ((heavy_a - light_a) * 1e3)


def error_pct(voltage, nominal=NOMINAL_V):
    return (voltage / nominal - 1) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


# waveforms

def average(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    points = [(t, v) for t, v in zip(time, signal) if start <= t <= stop]
    if len(points) < 2:
        raise MeasureError("fewer than two points in the averaging window")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def extreme(time, signal, start, stop, pick):
    points = [v for t, v in zip(time, signal) if start <= t <= stop]
    if not points:
        raise MeasureError("no points in the window")
    return pick(points)


def excursion(time, signal, edge, end, settle, direction):
    """Largest move of signal in direction (+1 up, -1 down) from edge to end, in mV.

    The reference is the mean of the settle seconds before the edge.
    """
    if not time[0] + settle <= edge < end <= time[-1]:
        raise MeasureError("edges lie outside the record")
    before = average(time, signal, edge - settle, edge)
    if direction > 0:
        return (extreme(time, signal, edge, end, max) - before) * 1e3
    return (before - extreme(time, signal, edge, end, min)) * 1e3


def step_excursions(time, vout, rise_start, fall_start, settle):
    """Undershoot after the load rises and overshoot after it falls, in mV."""
    if not fall_start < time[-1]:
        raise MeasureError("edges lie outside the record")
    return (excursion(time, vout, rise_start, fall_start, settle, -1),
            excursion(time, vout, fall_start, time[-1], settle, +1))


def settle_time(time, signal, start, final, band):
    """Seconds from start until signal stays within band (a fraction) of final."""
    if final == 0:
        raise MeasureError("settling to zero has no relative band")
    limit = abs(final) * band
    last_outside = None
    for t, v in zip(time, signal):
        if t >= start and abs(v - final) > limit:
            last_outside = t
    if last_outside is None:
        return 0.0
    if last_outside >= time[-1]:
        raise MeasureError("the signal never settles inside the record")
    later = [t for t in time if t > last_outside]
    return later[0] - start


def peak_to_peak(time, signal, start, stop):
    return extreme(time, signal, start, stop, max) - extreme(time, signal, start, stop, min)


# loop gain

def tian_loop_gain(voltage_return, voltage_forward, current_return):
    """Loop gain from the two runs of a tian probe.

    Run one drives the series source (return side voltage_return, forward
    side voltage_forward); run two drives the shunt source of 1 A into the
    forward node, and current_return is the current that flows from there
    into the return side.
    """
    loop = []
    for v_return, v_forward, i_return in zip(voltage_return, voltage_forward, current_return):
        if v_forward == 0 or i_return == 1:
            raise MeasureError("degenerate tian probe data")
        voltage_ratio = -v_return / v_forward
        current_ratio = i_return / (1 - i_return)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError("degenerate tian probe data")
        loop.append((voltage_ratio * current_ratio - 1) / denominator)
    return loop


def unwrapped_phase_deg(values):
    """Phase in degrees, continuous, starting in (-270, 90] so positive feedback reads as a lag."""
    first = math.degrees(cmath.phase(values[0]))
    if first > 90:
        first -= 360
    phases = [first]
    for previous, current in zip(values, values[1:]):
        step = math.degrees(cmath.phase(current / previous))
        phases.append(phases[-1] + step)
    return phases


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin at the first fall through 0 dB."""
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = unwrapped_phase_deg(loop)
    for index in range(1, len(loop)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            low, high = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            share = low / (low - high)
            log_f = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 10 ** log_f, 180 + crossing_phase
    raise MeasureError("loop gain never falls through unity")


def value_at(frequency, signal, target):
    """Log-interpolated magnitude of signal at target frequency."""
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= target <= frequency[index]:
            share = (math.log10(target) - math.log10(frequency[index - 1])) / (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            low, high = math.log10(abs(signal[index - 1])), math.log10(abs(signal[index]))
            return 10 ** (low + share * (high - low))
    raise MeasureError(f"{target:g} Hz lies outside the sweep")


# benches

def dc_levels(folder):
    """Mean vout in the settled windows at the light and the heavy load."""
    raw = read_raw(folder / "run.log")
    light_start, light_stop, heavy_start, heavy_stop, limit = need(
        raw, "light_start", "light_stop", "heavy_start", "heavy_stop", "steady_limit_v")
    time, (vout,) = read_transient(folder / "dcload.txt", 1)
    levels = []
    for start, stop in ((light_start, light_stop), (heavy_start, heavy_stop)):
        ripple = peak_to_peak(time, vout, start, stop)
        if ripple >= limit:
            raise MeasureError(f"vout moves {ripple * 1e3:.3f} mV from {start:g} to {stop:g} s, not settled")
        levels.append(average(time, vout, start, stop))
    return levels


def bench_dropout(folder):
    light, heavy = dc_levels(folder)
    return {"vout_shift_mv": shift_mv(light, heavy)}


def bench_loadreg(folder):
    light, heavy = dc_levels(folder)
    return {"regulation_mv_per_ma": regulation_mv_per_ma(light, heavy)}


def bench_accuracy(folder):
    light, heavy = dc_levels(folder)
    return {"vout_error_pct": worst([error_pct(light), error_pct(heavy)]),
            "light_v": light, "heavy_v": heavy}


def regulating(raw):
    """The operating point that an ac run starts from must be in regulation."""
    (vout,) = need(raw, "vout_op")
    if abs(error_pct(vout)) > 3:
        raise MeasureError(f"the operating point has vout at {vout:.4f} V, not in regulation")


def bench_loopgain(folder):
    raw = read_raw(folder / "run.log")
    regulating(raw)
    above, below, test_current = need(raw, "rz_drop_plus", "rz_drop_minus", "rz_test_a")
    if test_current <= 0:
        raise MeasureError("rz test current must be positive")
    rz = (above - below) / (2 * test_current)
    frequency, (v_return, v_forward) = read_ac(folder / "tian_voltage.txt", 2)
    frequency_two, (i_series,) = read_ac(folder / "tian_current.txt", 1)
    if frequency_two != frequency:
        raise MeasureError("the two tian runs have different sweeps")
    # ngspice gives the current through the series source from the return node to the forward node
    loop = tian_loop_gain(v_return, v_forward, [-value for value in i_series])
    ugf, margin = phase_margin(frequency, loop)
    return {"pm_deg": margin, "ugf_mhz": ugf / 1e6, "dc_gain_db": 20 * math.log10(abs(loop[0])), "rz_ohm": rz}


def bench_loadstep(folder):
    raw = read_raw(folder / "run.log")
    rise, fall, settle = need(raw, "rise_start", "fall_start", "settle_window")
    time, (vout,) = read_transient(folder / "loadstep.txt", 1)
    under, over = step_excursions(time, vout, rise, fall, settle)
    return {"undershoot_mv": under, "overshoot_mv": over}


def fall_time(time, signal, start, high, low):
    """Seconds from the first fall through 90% of the way from high to low, after start, to the first through 10%."""
    if not high > low:
        raise MeasureError("the signal has no swing to fall through")
    moments = []
    for share in (0.9, 0.1):
        level = low + share * (high - low)
        _, falls = crossings(time, signal, [level] * len(time), start)
        if not falls:
            raise MeasureError(f"the signal never falls through {share:.0%} of its swing")
        moments.append(falls[0])
    return moments[1] - moments[0]


def bench_abort(folder):
    raw = read_raw(folder / "run.log")
    edge, settle = need(raw, "edge", "settle_window")
    time, (vout, sink) = read_transient(folder / "abort.txt", 2)
    overshoot = excursion(time, vout, edge, time[-1], settle, +1)

    # the sink current as the drop on the sinks' vout strap, before the edge and at the end of the record
    high = average(time, sink, edge - settle, edge)
    low = average(time, sink, time[-1] - settle, time[-1])
    if not high > 0:
        raise MeasureError("no sink current before the edge")
    if not abs(low) < 0.1 * high:
        raise MeasureError(f"the sinks still carry {low / high:.0%} of their current at the end of the record")
    return {"overshoot_mv": overshoot, "sink_fall_us": fall_time(time, sink, edge, high, low) * 1e6}


def bench_linestep(folder):
    raw = read_raw(folder / "run.log")
    rise, fall, settle = need(raw, "rise_start", "fall_start", "settle_window")
    time, (vout,) = read_transient(folder / "linestep.txt", 1)
    if not fall < time[-1]:
        raise MeasureError("edges lie outside the record")
    return {"line_overshoot_mv": excursion(time, vout, rise, fall, settle, +1),
            "line_undershoot_mv": excursion(time, vout, fall, time[-1], settle, -1)}


def bench_startup(folder):
    raw = read_raw(folder / "run.log")
    ramp_start, final_start = need(raw, "ramp_start", "final_start")
    time, (vout,) = read_transient(folder / "startup.txt", 1)
    final = average(time, vout, final_start, time[-1])
    if abs(error_pct(final)) > 5:
        raise MeasureError(f"output ends at {final:.4f} V, not in regulation")
    return {"settle_us": settle_time(time, vout, ramp_start, final, 0.01) * 1e6,
            "peak_v": extreme(time, vout, time[0], time[-1], max)}


def bench_quiescent(folder):
    raw = read_raw(folder / "run.log")
    start, limit = need(raw, "steady_start", "steady_limit_v")
    time, (vout, supply, reference) = read_transient(folder / "quiescent.txt", 3)
    ripple = peak_to_peak(time, vout, start, time[-1])
    if ripple >= limit:
        raise MeasureError(f"vout moves {ripple * 1e3:.3f} mV peak to peak, not steady")
    # ngspice currents flow into the source's positive node, so the drawn current is negative
    drawn = -average(time, supply, start, time[-1]) - average(time, reference, start, time[-1])
    return {"iq_ua": drawn * 1e6, "steady_ripple_mv": ripple * 1e3}


def bench_noload(folder):
    raw = read_raw(folder / "run.log")
    ripple_start, rise, fall, settle, ring_start, ring_stop = need(
        raw, "ripple_start", "rise_start", "fall_start", "settle_window", "ring_start", "ring_stop")
    time, (vout,) = read_transient(folder / "noload.txt", 1)

    # settled output before the pulse
    ripple = peak_to_peak(time, vout, ripple_start, rise) * 1e3
    level = average(time, vout, ripple_start, rise)

    # ringing after each edge, ending before the next edge and the end of the record
    if not (0 <= ring_start < ring_stop <= fall - rise and fall + ring_stop <= time[-1]):
        raise MeasureError(f"ringing window {ring_start:g} to {ring_stop:g} s after each edge does not fit the record")
    ringing_rise = peak_to_peak(time, vout, rise + ring_start, rise + ring_stop) * 1e3
    ringing_fall = peak_to_peak(time, vout, fall + ring_start, fall + ring_stop) * 1e3

    under, over = step_excursions(time, vout, rise, fall, settle)
    return {"ripple_mv": ripple, "level_v": level,
            "step_excursion_mv": max(under, over), "ringing_mv": max(ringing_rise, ringing_fall),
            "undershoot_mv": under, "overshoot_mv": over,
            "ringing_rise_mv": ringing_rise, "ringing_fall_mv": ringing_fall}


def bench_psr(folder):
    regulating(read_raw(folder / "run.log"))
    frequency, (vout, vin) = read_ac(folder / "psr.txt", 2)
    ratio = [out / source for out, source in zip(vout, vin)]
    return {"psr_db": -20 * math.log10(value_at(frequency, ratio, 1e5))}


def crossings(time, signal, threshold, start):
    """Times after start where signal rises and falls through threshold, linearly interpolated."""
    rises, falls = [], []
    for index in range(1, len(time)):
        if time[index - 1] < start:
            continue
        before, after = signal[index - 1] - threshold[index - 1], signal[index] - threshold[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            (rises if after >= 0 else falls).append(moment)
    return rises, falls


def high_at(time, signal, supply, moment):
    for t, value, rail in zip(time, signal, supply):
        if t >= moment:
            return value > rail / 2
    raise MeasureError(f"{moment:g} s lies beyond the record")


SINK_STEPS_MA = (1.0, 5.0, 20.0, 1.0)
SINK_TOLERANCE = 0.10
CURRENT_WINDOW = 1.5e-6
CURRENT_GUARD = 0.1e-6


def high_from(time, signal, supply, start, stop):
    """True when signal stays above half the supply at every point from start to stop."""
    points = [(value, rail) for t, value, rail in zip(time, signal, supply) if start <= t <= stop]
    if not points:
        raise MeasureError(f"no points from {start:g} to {stop:g} s")
    return all(value > rail / 2 for value, rail in points)


def first_high(time, signal, supply, start, stop):
    """Seconds from start until signal first rises above half the supply, or None if it stays low to stop."""
    if not any(start <= t <= stop for t in time):
        raise MeasureError(f"no points from {start:g} to {stop:g} s")
    for index, (t, value, rail) in enumerate(zip(time, signal, supply)):
        if t > stop:
            return None
        if t < start or value <= rail / 2:
            continue
        if index == 0 or signal[index - 1] > supply[index - 1] / 2:
            return 0.0
        before = signal[index - 1] - supply[index - 1] / 2
        after = value - rail / 2
        moment = time[index - 1] + before / (before - after) * (t - time[index - 1])
        return max(moment - start, 0.0)
    return None


def bench_system(folder):
    raw = read_raw(folder / "run.log")
    result_time, check_settle, after_window = need(raw, "result_time", "check_settle", "after_window")
    time, signals = read_transient(folder / "system.txt", 14)
    vin, supply, en1, en4, en15, check, uv, ov, done, passed, fail2, fail1, fail0, vout = signals
    half = [rail / 2 for rail in vin]
    drawn = [-current for current in supply]
    figures = {}

    # step and check edges once the supply is up
    # Step 4 ends where check rises, which is also where en1 falls.
    supply_up = next(t for t, rail in zip(time, vin) if rail > 0.9 * max(vin))
    en1_rises, en1_falls = crossings(time, en1, half, supply_up)
    en4_rises, _ = crossings(time, en4, half, supply_up)
    en15_rises, en15_falls = crossings(time, en15, half, supply_up)
    check_rises, check_falls = crossings(time, check, half, supply_up)
    edges = [en1_rises, en1_falls, en4_rises, en15_rises, en15_falls, check_rises, check_falls]
    ran = all(len(found) == 1 for found in edges)
    if ran:
        step_ends = [en4_rises[0], en15_rises[0], en15_falls[0], check_rises[0]]
        check_start, check_stop = check_rises[0], check_falls[0]
        ran = (en1_rises[0] < step_ends[0] < step_ends[1] < step_ends[2] < step_ends[3] < check_stop
               and step_ends[2] < en1_falls[0] < check_stop)

    # supply current of each step against the sinks it should carry
    currents_ok = False
    if ran:
        def window_mean(end):
            return average(time, drawn, end - CURRENT_GUARD - CURRENT_WINDOW, end - CURRENT_GUARD)
        baseline = window_mean(en1_rises[0])
        ratios = [(window_mean(end) - baseline) * 1e3 / expected for end, expected in zip(step_ends, SINK_STEPS_MA)]
        for number, ratio in enumerate(ratios, 1):
            figures[f"step{number}_current_ratio"] = ratio
        currents_ok = all(abs(ratio - 1) <= SINK_TOLERANCE for ratio in ratios)

    # result pins
    done_high = high_at(time, done, vin, result_time)
    pass_high = high_at(time, passed, vin, result_time)
    code = 4 * high_at(time, fail2, vin, result_time) + 2 * high_at(time, fail1, vin, result_time) + high_at(time, fail0, vin, result_time)
    figures["test_done"] = int(done_high)
    figures["test_pass"] = int(pass_high)
    figures["fail_step"] = code

    # both comparators asserted inside the part through the sampled part of the check phase
    uv_check = ov_check = False
    if ran:
        if check_stop - check_start <= check_settle:
            raise MeasureError("the check phase is shorter than its settling time")
        if time[-1] - check_stop < after_window:
            raise MeasureError("the record ends too soon after the check phase")
        uv_check = high_from(time, uv, vin, check_start + check_settle, check_stop)
        ov_check = high_from(time, ov, vin, check_start + check_settle, check_stop)
        figures["check_current_ma"] = average(time, drawn, check_start + CURRENT_GUARD, check_stop - CURRENT_GUARD) * 1e3
        figures["check_current_peak_ma"] = extreme(time, drawn, check_start, check_stop, max) * 1e3
        for name, flag in (("uv", uv), ("ov", ov)):
            delay = first_high(time, flag, vin, check_start, check_stop)
            if delay is not None:
                figures[f"{name}_check_delay_ns"] = delay * 1e9
        figures["vout_peak_check_v"] = extreme(time, vout, check_start, check_stop, max)
        figures["vout_peak_after_v"] = extreme(time, vout, check_stop, time[-1], max)
    figures["uv_check"] = int(uv_check)
    figures["ov_check"] = int(ov_check)

    figures["selftest_pass"] = int(ran and currents_ok and done_high and pass_high and code == 0 and uv_check and ov_check)
    return figures


BENCHES = {
    "dropout": bench_dropout,
    "loadreg": bench_loadreg,
    "accuracy": bench_accuracy,
    "loopgain": bench_loopgain,
    "loadstep": bench_loadstep,
    "abort": bench_abort,
    "linestep": bench_linestep,
    "startup": bench_startup,
    "quiescent": bench_quiescent,
    "noload": bench_noload,
    "psr": bench_psr,
    "system": bench_system,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: measure.py BENCH [FOLDER]; BENCH is one of " + ", ".join(BENCHES), file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
