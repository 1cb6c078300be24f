import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def write_log(folder, **values):
    lines = ["Circuit: test", *[f"raw_{name} = {value!r}" for name, value in values.items()], "Note: done"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_transient(path, time, *signals):
    rows = []
    for index, t in enumerate(time):
        rows.append(" ".join(f"{t:.9e} {signal[index]:.9e}" for signal in signals))
    path.write_text("\n".join(rows) + "\n")


def write_ac(path, frequency, *signals):
    rows = []
    for index, f in enumerate(frequency):
        rows.append(" ".join(f"{f:.9e} {signal[index].real:.9e} {signal[index].imag:.9e}" for signal in signals))
    path.write_text("\n".join(rows) + "\n")


def run_bench(name, folder):
    return measure.BENCHES[name](folder)


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()


class DcFigures(Folder):
    def record(self, light, heavy, ripple=0.0):
        time = [index * 5e-8 for index in range(1201)]
        vout = []
        for t in time:
            level = light if t < 42e-6 else heavy
            vout.append(level + ripple / 2 * math.sin(2 * math.pi * t / 1e-6))
        write_transient(self.folder / "dcload.txt", time, vout)
        write_log(self.folder, light_start=36e-6, light_stop=40e-6, heavy_start=56e-6, heavy_stop=60e-6,
                  steady_limit_v=0.5e-3)

    def test_dropout_shift(self):
        self.record(0.9010, 0.8970)
        self.assertAlmostEqual(run_bench("dropout", self.folder)["vout_shift_mv"], -4.0, places=6)

    def test_dropout_sign_follows_the_heavy_load(self):
        self.record(0.8970, 0.9010)
        self.assertAlmostEqual(run_bench("dropout", self.folder)["vout_shift_mv"], 4.0, places=6)

    def test_regulation_per_milliampere(self):
        self.record(0.9010, 0.8970)
        figure = run_bench("loadreg", self.folder)["regulation_mv_per_ma"]
        self.assertAlmostEqual(figure, 4.0 / 19.9, places=9)

    def test_accuracy_picks_the_larger_error_in_either_order(self):
        self.record(0.909, 0.882)
        self.assertAlmostEqual(run_bench("accuracy", self.folder)["vout_error_pct"], -2.0, places=6)
        self.record(0.882, 0.909)
        self.assertAlmostEqual(run_bench("accuracy", self.folder)["vout_error_pct"], -2.0, places=6)
        self.record(0.9225, 0.891)
        self.assertAlmostEqual(run_bench("accuracy", self.folder)["vout_error_pct"], 2.5, places=6)
        self.record(0.891, 0.9225)
        self.assertAlmostEqual(run_bench("accuracy", self.folder)["vout_error_pct"], 2.5, places=6)

    def test_unsettled_output_fails(self):
        self.record(0.9, 0.89, ripple=1e-3)
        with self.assertRaises(measure.MeasureError):
            run_bench("dropout", self.folder)

    def test_missing_window_fails(self):
        self.record(0.9, 0.89)
        (self.folder / "run.log").write_text("raw_light_start = 36e-6\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("dropout", self.folder)

    def test_garbled_value_fails(self):
        self.record(0.9, 0.89)
        (self.folder / "run.log").write_text("raw_light_start = 3.6e-5.1\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("dropout", self.folder)

    def test_missing_record_fails(self):
        write_log(self.folder, light_start=36e-6, light_stop=40e-6, heavy_start=56e-6, heavy_stop=60e-6,
                  steady_limit_v=0.5e-3)
        with self.assertRaises(measure.MeasureError):
            run_bench("loadreg", self.folder)


def two_edge_record(folder, name, middle_level, first_bump, second_bump):
    """vout at 0.900 V, a bump after the edge at 20 us onto middle_level, another after 40 us back to 0.900 V."""
    time = [index * 1e-8 for index in range(6001)]
    vout = []
    for t in time:
        if t < 20e-6:
            vout.append(0.900)
        elif t < 40e-6:
            vout.append(middle_level + first_bump * math.exp(-((t - 21e-6) / 0.5e-6) ** 2))
        else:
            vout.append(0.900 + second_bump * math.exp(-((t - 41e-6) / 0.5e-6) ** 2))
    write_transient(folder / name, time, vout)
    write_log(folder, rise_start=20e-6, fall_start=40e-6, settle_window=2e-6)


class LoadStep(Folder):
    def record(self, dip, peak):
        two_edge_record(self.folder, "loadstep.txt", 0.895, -dip, peak)

    def test_known_excursions(self):
        self.record(dip=0.075, peak=0.105)
        figures = run_bench("loadstep", self.folder)
        # undershoot from 0.900 down to 0.820, overshoot from 0.895 up to 1.005
        self.assertAlmostEqual(figures["undershoot_mv"], 80.0, delta=0.05)
        self.assertAlmostEqual(figures["overshoot_mv"], 110.0, delta=0.05)

    def test_excursions_are_not_swapped(self):
        self.record(dip=0.030, peak=0.120)
        figures = run_bench("loadstep", self.folder)
        self.assertAlmostEqual(figures["undershoot_mv"], 35.0, delta=0.05)
        self.assertAlmostEqual(figures["overshoot_mv"], 125.0, delta=0.05)

    def test_edges_outside_record_fail(self):
        self.record(dip=0.05, peak=0.05)
        write_log(self.folder, rise_start=20e-6, fall_start=90e-6, settle_window=2e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("loadstep", self.folder)

    def test_short_row_fails(self):
        (self.folder / "loadstep.txt").write_text("0 0.9\n1e-9 0.9\n2e-9\n")
        write_log(self.folder, rise_start=20e-6, fall_start=40e-6, settle_window=2e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("loadstep", self.folder)


class Abort(Folder):
    def record(self, level=0.900, dip=0.0, peak=0.0, ramp=2.5e-6, strap=20.4e-3):
        """vout at level until 10 us, then a dip and a later peak; the strap drop falls linearly over ramp."""
        time = [index * 1e-8 for index in range(2001)]
        vout, drop = [], []
        for t in time:
            after = t > 10e-6
            vout.append(level + after * (-dip * math.exp(-((t - 10.3e-6) / 0.1e-6) ** 2)
                                         + peak * math.exp(-((t - 12e-6) / 0.5e-6) ** 2)))
            drop.append(strap * min(1.0, max(0.0, 1 - (t - 10e-6) / ramp)))
        write_transient(self.folder / "abort.txt", time, vout, drop)
        write_log(self.folder, edge=10e-6, settle_window=2e-6)

    def test_known_overshoot_and_fall(self):
        self.record(peak=0.120)
        figures = run_bench("abort", self.folder)
        # the ramp crosses 90% and 10% of its swing 0.8 ramps apart
        self.assertAlmostEqual(figures["overshoot_mv"], 120.0, delta=0.05)
        self.assertAlmostEqual(figures["sink_fall_us"], 2.0, delta=0.005)

    def test_twice_the_ramp_gives_twice_the_fall(self):
        self.record(peak=0.120, ramp=5e-6)
        self.assertAlmostEqual(run_bench("abort", self.folder)["sink_fall_us"], 4.0, delta=0.005)

    def test_dip_is_not_an_overshoot(self):
        self.record(dip=0.080, peak=0.010)
        self.assertAlmostEqual(run_bench("abort", self.folder)["overshoot_mv"], 10.0, delta=0.05)

    def test_overshoot_is_taken_from_the_level_before_the_edge(self):
        self.record(level=0.905, peak=0.050)
        self.assertAlmostEqual(run_bench("abort", self.folder)["overshoot_mv"], 50.0, delta=0.05)

    def test_sink_that_never_falls_fails(self):
        self.record(peak=0.050, ramp=1.0)
        with self.assertRaises(measure.MeasureError):
            run_bench("abort", self.folder)

    def test_sink_that_rises_fails(self):
        self.record(peak=0.050, strap=-20.4e-3)
        with self.assertRaises(measure.MeasureError):
            run_bench("abort", self.folder)

    def test_missing_edge_fails(self):
        self.record(peak=0.050)
        write_log(self.folder, settle_window=2e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("abort", self.folder)

    def test_record_without_the_strap_column_fails(self):
        self.record(peak=0.050)
        rows = (self.folder / "abort.txt").read_text().splitlines()
        (self.folder / "abort.txt").write_text("\n".join(" ".join(row.split()[:2]) for row in rows) + "\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("abort", self.folder)

    def test_garbled_edge_fails(self):
        self.record(peak=0.050)
        (self.folder / "run.log").write_text("raw_edge = 1e-5e\nraw_settle_window = 2e-6\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("abort", self.folder)


class LineStep(Folder):
    def record(self, rise, fall):
        two_edge_record(self.folder, "linestep.txt", 0.901, rise, -fall)

    def test_rise_overshoots_and_fall_undershoots(self):
        self.record(rise=0.040, fall=0.025)
        figures = run_bench("linestep", self.folder)
        # up from 0.900 to 0.941, down from 0.901 to 0.875
        self.assertAlmostEqual(figures["line_overshoot_mv"], 41.0, delta=0.05)
        self.assertAlmostEqual(figures["line_undershoot_mv"], 26.0, delta=0.05)

    def test_figures_are_not_swapped(self):
        self.record(rise=0.010, fall=0.060)
        figures = run_bench("linestep", self.folder)
        self.assertAlmostEqual(figures["line_overshoot_mv"], 11.0, delta=0.05)
        self.assertAlmostEqual(figures["line_undershoot_mv"], 61.0, delta=0.05)


class StartUp(Folder):
    def record(self, tau, bump=0.0):
        time = [index * 5e-9 for index in range(6001)]
        vout = []
        for t in time:
            rising = 0.0 if t < 2e-6 else 0.9 * (1 - math.exp(-(t - 2e-6) / tau))
            vout.append(rising + bump * math.exp(-((t - 4e-6) / 0.2e-6) ** 2))
        write_transient(self.folder / "startup.txt", time, vout)
        write_log(self.folder, ramp_start=2e-6, final_start=26e-6)

    def test_exponential_settles_at_log_hundred_tau(self):
        self.record(tau=1e-6)
        figures = run_bench("startup", self.folder)
        self.assertAlmostEqual(figures["settle_us"], math.log(100), delta=0.01)
        self.assertAlmostEqual(figures["peak_v"], 0.9, delta=1e-4)

    def test_twice_the_time_constant_gives_twice_the_time(self):
        self.record(tau=2e-6)
        self.assertAlmostEqual(run_bench("startup", self.folder)["settle_us"], 2 * math.log(100), delta=0.02)

    def test_overshoot_is_the_peak(self):
        self.record(tau=0.3e-6, bump=0.12)
        figures = run_bench("startup", self.folder)
        self.assertGreater(figures["peak_v"], 1.0)
        self.assertLess(figures["peak_v"], 1.03)

    def test_output_out_of_regulation_fails(self):
        time = [index * 1e-8 for index in range(3001)]
        write_transient(self.folder / "startup.txt", time, [0.5 for _ in time])
        write_log(self.folder, ramp_start=2e-6, final_start=26e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("startup", self.folder)


class Quiescent(Folder):
    def record(self, ripple):
        time = [index * 1e-7 for index in range(801)]
        vout = [0.9 + ripple / 2 * math.sin(2 * math.pi * t / 5e-6) for t in time]
        supply = [-40e-6 for _ in time]
        reference = [-1e-6 for _ in time]
        write_transient(self.folder / "quiescent.txt", time, vout, supply, reference)
        write_log(self.folder, steady_start=60e-6, steady_limit_v=1e-3)

    def test_sums_supply_and_reference(self):
        self.record(ripple=0.2e-3)
        figures = run_bench("quiescent", self.folder)
        self.assertAlmostEqual(figures["iq_ua"], 41.0, places=6)

    def test_unsteady_output_fails(self):
        self.record(ripple=2e-3)
        with self.assertRaises(measure.MeasureError):
            run_bench("quiescent", self.folder)


def damped_sine(amplitude, tau, frequency, delay):
    """amplitude e^(-s/tau) sin(2 pi frequency s) from delay on, zero before it."""
    omega = 2 * math.pi * frequency
    return lambda t: amplitude * math.exp(-(t - delay) / tau) * math.sin(omega * (t - delay)) if t >= delay else 0.0


def damped_peaks(amplitude, tau, frequency, start, stop):
    """Signed extremes of that sine between start and stop after its onset, from its derivative."""
    omega = 2 * math.pi * frequency
    first = math.atan(omega * tau) / omega
    scale = omega * tau / math.sqrt(1 + (omega * tau) ** 2)
    peaks = []
    for index in range(100):
        moment = first + index * math.pi / omega
        if start <= moment <= stop:
            peaks.append((-1) ** index * amplitude * math.exp(-moment / tau) * scale)
    return peaks


class NoLoad(Folder):
    # vout settles at 0.902 V, sits 1 mV lower while 0.1 mA flows from 40 to 50 us, and rings
    # at 1 MHz after each edge, so each ring window starts on a zero crossing
    LEVEL = 0.902
    LOADED = 0.901
    RING_HZ = 1e6

    def record(self, rise_mv, fall_mv, ripple_mv=0.0, start_up_mv=0.0, rise_tau=1e-6, fall_tau=1e-6):
        self.taus = {"rise": rise_tau, "fall": fall_tau}
        dip = damped_sine(-rise_mv * 1e-3, rise_tau, self.RING_HZ, 40e-6)
        bump = damped_sine(fall_mv * 1e-3, fall_tau, self.RING_HZ, 50e-6)
        time = [index * 1e-8 for index in range(6001)]
        vout = []
        for index, t in enumerate(time):
            if index <= 4000:
                level = self.LEVEL + ripple_mv * 1e-3 / 2 * math.sin(2 * math.pi * t / 1e-6)
                level += start_up_mv * 1e-3 * math.exp(-((t - 10e-6) / 1e-6) ** 2)
            elif index <= 5000:
                level = self.LOADED + dip(t)
            else:
                level = self.LEVEL + bump(t)
            vout.append(level)
        write_transient(self.folder / "noload.txt", time, vout)
        self.log()

    def log(self, **changes):
        values = dict(ripple_start=30e-6, rise_start=40e-6, fall_start=50e-6, settle_window=2e-6,
                      ring_start=2e-6, ring_stop=5e-6)
        values.update(changes)
        write_log(self.folder, **{name: value for name, value in values.items() if value is not None})

    def expected(self, rise_mv, fall_mv):
        rise_peaks = damped_peaks(rise_mv, self.taus["rise"], self.RING_HZ, 0, 10e-6)
        fall_peaks = damped_peaks(fall_mv, self.taus["fall"], self.RING_HZ, 0, 10e-6)
        rise_ring = damped_peaks(rise_mv, self.taus["rise"], self.RING_HZ, 2e-6, 5e-6)
        fall_ring = damped_peaks(fall_mv, self.taus["fall"], self.RING_HZ, 2e-6, 5e-6)
        return {"undershoot_mv": 1.0 + rise_peaks[0], "overshoot_mv": 1.0 + fall_peaks[0],
                "ringing_rise_mv": max(rise_ring) - min(rise_ring),
                "ringing_fall_mv": max(fall_ring) - min(fall_ring)}

    def check(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.01 * abs(value) + 1e-4, msg=name)

    def measured(self, rise_mv, fall_mv, **shape):
        """Figures of a recorded step, checked against the known answer, with that answer."""
        self.record(rise_mv=rise_mv, fall_mv=fall_mv, **shape)
        figures = run_bench("noload", self.folder)
        expected = self.expected(rise_mv, fall_mv)
        self.check(figures, expected)
        return figures, expected

    def test_known_answers(self):
        figures, expected = self.measured(80, 50, ripple_mv=0.4)
        # at 1 us and 1 MHz the first lobe is 0.789 of the amplitude, the ringing 0.171
        self.assertAlmostEqual(expected["undershoot_mv"], 1.0 + 80 * 0.789, delta=0.1)
        self.assertAlmostEqual(expected["ringing_fall_mv"], 50 * 0.1715, delta=0.02)
        self.assertAlmostEqual(figures["ripple_mv"], 0.4, delta=0.002)
        self.assertAlmostEqual(figures["level_v"], self.LEVEL, delta=1e-6)

    def test_undershoot_is_measured_from_the_level_before_the_rise(self):
        self.record(rise_mv=0, fall_mv=0)
        figures = run_bench("noload", self.folder)
        self.assertAlmostEqual(figures["undershoot_mv"], 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["overshoot_mv"], 1.0, delta=1e-3)

    def test_worst_excursion_in_either_order(self):
        figures, expected = self.measured(120, 60)
        self.assertAlmostEqual(figures["step_excursion_mv"], expected["undershoot_mv"], delta=0.5)

        figures, expected = self.measured(60, 120)
        self.assertAlmostEqual(figures["step_excursion_mv"], expected["overshoot_mv"], delta=0.5)

    def test_worst_ringing_in_either_order(self):
        # the larger excursion comes with the smaller ringing, so the two worsts differ in edge
        figures, expected = self.measured(100, 40, rise_tau=0.5e-6, fall_tau=2e-6)
        self.assertGreater(expected["ringing_fall_mv"], 2 * expected["ringing_rise_mv"])
        self.assertAlmostEqual(figures["ringing_mv"], expected["ringing_fall_mv"], delta=0.05)
        self.assertAlmostEqual(figures["step_excursion_mv"], expected["undershoot_mv"], delta=0.5)

        figures, expected = self.measured(40, 100, rise_tau=1e-6, fall_tau=0.5e-6)
        self.assertGreater(expected["ringing_rise_mv"], 2 * expected["ringing_fall_mv"])
        self.assertAlmostEqual(figures["ringing_mv"], expected["ringing_rise_mv"], delta=0.05)
        self.assertAlmostEqual(figures["step_excursion_mv"], expected["overshoot_mv"], delta=0.5)

    def test_power_up_is_not_counted_as_ripple(self):
        self.record(rise_mv=10, fall_mv=10, ripple_mv=0.2, start_up_mv=50)
        self.assertAlmostEqual(run_bench("noload", self.folder)["ripple_mv"], 0.2, delta=0.002)

    def failure(self):
        with self.assertRaises(measure.MeasureError):
            run_bench("noload", self.folder)
        self.assertEqual(measure.main(["noload", str(self.folder)]), 1)

    def test_missing_record_fails(self):
        self.record(rise_mv=10, fall_mv=10)
        (self.folder / "noload.txt").unlink()
        self.failure()

    def test_missing_raw_value_fails(self):
        for name in ("ripple_start", "rise_start", "fall_start", "settle_window", "ring_start", "ring_stop"):
            with self.subTest(name=name):
                self.record(rise_mv=10, fall_mv=10)
                self.log(**{name: None})
                self.failure()

    def test_garbled_lines_fail(self):
        self.record(rise_mv=10, fall_mv=10)
        (self.folder / "run.log").write_text("raw_ripple_start = 3e-5e\nraw_rise_start = 4e-5\n")
        self.failure()

        self.record(rise_mv=10, fall_mv=10)
        lines = (self.folder / "noload.txt").read_text().splitlines()
        lines[3000] = lines[3000].replace("e-01", "x-01")
        (self.folder / "noload.txt").write_text("\n".join(lines) + "\n")
        self.failure()

    def test_windows_outside_the_record_fail(self):
        for changes in ({"ripple_start": -1e-6}, {"fall_start": 58e-6}, {"ring_stop": 12e-6},
                        {"ring_start": 6e-6}, {"settle_window": 45e-6}):
            with self.subTest(**changes):
                self.record(rise_mv=10, fall_mv=10)
                self.log(**changes)
                self.failure()


class SupplyRejection(Folder):
    def test_ratio_at_100_khz(self):
        frequency = [10 ** (3 + index / 10) for index in range(41)]
        vout = [complex(0.05 * f / 1e5, 0.0) for f in frequency]
        vin = [complex(1.0, 0.0) for _ in frequency]
        write_ac(self.folder / "psr.txt", frequency, vout, vin)
        write_log(self.folder, vout_op=0.9)
        self.assertAlmostEqual(run_bench("psr", self.folder)["psr_db"], 26.0206, places=3)


def probe_records(frequency, loop_gain, return_impedance, forward_impedance):
    """What the tian probe reads on a loop of gain loop_gain(f) from an ideal controlled source."""
    v_return, v_forward, i_series = [], [], []
    for f in frequency:
        gain = loop_gain(f) * (return_impedance + forward_impedance) / forward_impedance
        forward = -1 / (1 + gain + return_impedance / forward_impedance)
        v_forward.append(forward)
        v_return.append(1 + forward)
        node = 1 / (1 / forward_impedance + (1 + gain) / return_impedance)
        i_series.append(-(1 + gain) * node / return_impedance)
    return v_return, v_forward, i_series


class LoopGain(Folder):
    def record(self, loop_gain):
        frequency = [10 ** (1 + index / 40) for index in range(321)]
        v_return, v_forward, i_series = probe_records(frequency, loop_gain, 3e3, 1e4)
        write_ac(self.folder / "tian_voltage.txt", frequency, v_return, v_forward)
        write_ac(self.folder / "tian_current.txt", frequency, i_series)
        write_log(self.folder, rz_drop_plus=2.7e-3, rz_drop_minus=-2.6e-3, rz_test_a=1e-6, vout_op=0.9)

    def two_pole(self, dc_gain, first_pole, second_pole):
        return lambda f: dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))

    def expected_margin(self, dc_gain, first_pole, second_pole):
        low, high = first_pole, dc_gain * first_pole * 10
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.two_pole(dc_gain, first_pole, second_pole)(middle)) > 1:
                low = middle
            else:
                high = middle
        return low, 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))

    def test_two_pole_margin(self):
        self.record(self.two_pole(1000, 1e3, 2e6))
        figures = run_bench("loopgain", self.folder)
        crossing, margin = self.expected_margin(1000, 1e3, 2e6)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["ugf_mhz"], crossing / 1e6, delta=0.01 * crossing / 1e6)
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["rz_ohm"], 2650.0, delta=1e-6)

    def test_closer_second_pole_lowers_margin(self):
        self.record(self.two_pole(1000, 1e3, 0.5e6))
        crossing, margin = self.expected_margin(1000, 1e3, 0.5e6)
        self.assertAlmostEqual(run_bench("loopgain", self.folder)["pm_deg"], margin, delta=0.3)
        self.assertLess(margin, 40)

    def test_positive_feedback_has_no_margin(self):
        gain = self.two_pole(1000, 1e3, 2e6)
        self.record(lambda f: -gain(f))
        self.assertLess(run_bench("loopgain", self.folder)["pm_deg"], 0)

    def test_loop_below_unity_fails(self):
        self.record(self.two_pole(0.5, 1e3, 2e6))
        with self.assertRaises(measure.MeasureError):
            run_bench("loopgain", self.folder)

    def test_operating_point_out_of_regulation_fails(self):
        self.record(self.two_pole(1000, 1e3, 2e6))
        write_log(self.folder, rz_drop_plus=2.7e-3, rz_drop_minus=-2.6e-3, rz_test_a=1e-6, vout_op=1.2)
        with self.assertRaises(measure.MeasureError):
            run_bench("loopgain", self.folder)

    def test_unequal_sweeps_fail(self):
        self.record(self.two_pole(1000, 1e3, 2e6))
        lines = (self.folder / "tian_current.txt").read_text().splitlines()
        (self.folder / "tian_current.txt").write_text("\n".join(lines[:-1]) + "\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("loopgain", self.folder)


class ProbeDeck(Folder):
    """The probe wiring of the loop gain bench on a loop built from ideal elements."""

    def test_ideal_loop(self):
        deck = (ROOT / "tests" / "cases" / "tian_ideal_loop.sp").read_text()
        (self.folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder, capture_output=True, text=True, timeout=120)
        (self.folder / "run.log").write_text(result.stdout)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        figures = run_bench("loopgain", self.folder)
        # the second stage's 1 kohm is loaded by the 16.7 kohm of the divider and the input
        second_load = 1 / (1 / 1e3 + 1 / (10e3 + 1 / (1 / 10e3 + 1 / 20e3)))
        dc_gain = 1000 * 10e-3 * second_load * 0.4
        first_pole, second_pole = 1e3, 1 / (2 * math.pi * second_load * 159.155e-12)
        crossing, margin = LoopGain().expected_margin(dc_gain, first_pole, second_pole)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["ugf_mhz"], crossing / 1e6, delta=0.03 * crossing / 1e6)


class WindowFlags(unittest.TestCase):
    TIME = [index * 1e-7 for index in range(101)]

    def pulse(self, rise, fall, rail=1.2):
        """A flag that ramps up over 100 ns from rise and down over 100 ns from fall."""
        values = []
        for t in self.TIME:
            up = min(max((t - rise) / 1e-7, 0.0), 1.0)
            down = min(max((t - fall) / 1e-7, 0.0), 1.0)
            values.append(rail * (up - down))
        return values, [rail] * len(self.TIME)

    def test_delay_to_the_rising_edge(self):
        flag, supply = self.pulse(3e-6, 6e-6)
        self.assertAlmostEqual(measure.first_high(self.TIME, flag, supply, 1e-6, 9e-6), 2.05e-6, delta=1e-12)

    def test_falling_edge_is_not_taken(self):
        flag, supply = self.pulse(6e-6, 20e-6)
        falling = [rail - value for value, rail in zip(flag, supply)]
        self.assertEqual(measure.first_high(self.TIME, falling, supply, 1e-6, 9e-6), 0.0)
        self.assertIsNone(measure.first_high(self.TIME, falling, supply, 7e-6, 9e-6))

    def test_threshold_follows_the_supply(self):
        flag, _ = self.pulse(3e-6, 20e-6, rail=0.8)
        supply = [1.2] * len(self.TIME)
        self.assertAlmostEqual(measure.first_high(self.TIME, flag, supply, 1e-6, 9e-6), 2.075e-6, delta=1e-12)
        self.assertTrue(measure.high_from(self.TIME, flag, supply, 4e-6, 9e-6))
        supply = [1.8] * len(self.TIME)
        self.assertIsNone(measure.first_high(self.TIME, flag, supply, 1e-6, 9e-6))
        self.assertFalse(measure.high_from(self.TIME, flag, supply, 4e-6, 9e-6))

    def test_rise_after_the_window_is_not_counted(self):
        flag, supply = self.pulse(7e-6, 20e-6)
        self.assertIsNone(measure.first_high(self.TIME, flag, supply, 1e-6, 6e-6))

    def test_high_through_the_window(self):
        flag, supply = self.pulse(3e-6, 6e-6)
        self.assertTrue(measure.high_from(self.TIME, flag, supply, 3.2e-6, 6e-6))
        self.assertFalse(measure.high_from(self.TIME, flag, supply, 3e-6, 6e-6))
        self.assertFalse(measure.high_from(self.TIME, flag, supply, 3.2e-6, 6.1e-6))

    def test_one_low_point_fails(self):
        flag, supply = self.pulse(1e-6, 20e-6)
        flag[50] = 0.0
        self.assertFalse(measure.high_from(self.TIME, flag, supply, 2e-6, 9e-6))
        self.assertTrue(measure.high_from(self.TIME, flag, supply, 5.1e-6, 9e-6))

    def test_window_outside_the_record_fails(self):
        flag, supply = self.pulse(3e-6, 6e-6)
        with self.assertRaises(measure.MeasureError):
            measure.high_from(self.TIME, flag, supply, 11e-6, 12e-6)
        with self.assertRaises(measure.MeasureError):
            measure.first_high(self.TIME, flag, supply, 11e-6, 12e-6)
        with self.assertRaises(measure.MeasureError):
            measure.first_high(self.TIME, flag, supply, 4.01e-6, 4.09e-6)


class System(Folder):
    """A synthetic record of the whole-circuit bench: enables, supply current, window flags and result pins."""

    CHECK_START = 70e-6
    CHECK_STOP = 73.2e-6

    def record(self, step_ma=(1.0, 5.0, 20.0, 1.0), check_ma=0.0, uv_delay=160e-9, ov_delay=100e-9,
               uv_gap=None, check_bump=0.0, after_bump=0.0, check_spike_ma=0.0, pass_pin=True, check_enable=True,
               stop=80e-6):
        time = [index * 2e-8 for index in range(round(stop / 2e-8) + 1)]
        edges = [30e-6, 40e-6, 50e-6, 60e-6]
        rail = 1.2
        columns = [[] for _ in range(14)]
        for t in time:
            vin = 0.0 if t < 2e-6 else rail
            step = sum(1 for edge in edges if t >= edge)
            in_check = self.CHECK_START <= t < self.CHECK_STOP
            en1 = vin if 1 <= step and t < self.CHECK_START else 0.0
            en4 = vin if 2 <= step <= 3 else 0.0
            en15 = vin if step == 3 else 0.0
            check = vin if in_check and check_enable else 0.0
            if in_check:
                load = check_ma
            elif step >= 1 and t < self.CHECK_STOP:
                load = step_ma[step - 1]
            else:
                load = 0.0
            if 71.0e-6 <= t < 71.1e-6:
                load += check_spike_ma
            supply = -(0.15e-3 + load * 1e-3) if vin else 0.0
            flags = []
            for delay in (uv_delay, ov_delay):
                high = delay is not None and in_check and t >= self.CHECK_START + delay
                flags.append(vin if high and check_enable else 0.0)
            if uv_gap is not None and uv_gap[0] <= t < uv_gap[1]:
                flags[0] = 0.0
            done = vin if t >= 73.3e-6 else 0.0
            passed = vin if t >= 73.3e-6 and pass_pin else 0.0
            level = 0.9 if vin else 0.0
            level += check_bump * math.exp(-((t - 71.5e-6) / 0.3e-6) ** 2)
            level += after_bump * math.exp(-((t - 75e-6) / 0.5e-6) ** 2)
            values = [vin, supply, en1, en4, en15, check, flags[0], flags[1], done, passed, 0.0, 0.0, 0.0, level]
            for column, value in zip(columns, values):
                column.append(value)
        write_transient(self.folder / "system.txt", time, *columns)
        write_log(self.folder, result_time=74e-6, check_settle=0.7e-6, after_window=6e-6)

    def test_good_part_passes(self):
        self.record()
        figures = run_bench("system", self.folder)
        self.assertEqual(figures["selftest_pass"], 1)
        self.assertEqual(figures["uv_check"], 1)
        self.assertEqual(figures["ov_check"], 1)
        for number in range(1, 5):
            self.assertAlmostEqual(figures[f"step{number}_current_ratio"], 1.0, places=6)
        self.assertAlmostEqual(figures["check_current_ma"], 0.15, places=6)

    def test_dead_fifteen_milliampere_sink_fails(self):
        self.record(step_ma=(1.0, 5.0, 5.0, 1.0))
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["step3_current_ratio"], 0.25, places=6)
        self.assertEqual(figures["selftest_pass"], 0)

    def test_sinks_eleven_percent_high_fail(self):
        self.record(step_ma=(1.11, 5.55, 22.2, 1.11))
        self.assertEqual(run_bench("system", self.folder)["selftest_pass"], 0)

    def test_step_four_ends_where_check_rises(self):
        self.record(check_ma=2.0)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["step4_current_ratio"], 1.0, places=6)
        self.assertAlmostEqual(figures["check_current_ma"], 2.15, places=6)
        self.assertEqual(figures["selftest_pass"], 1)

    def test_peak_current_in_the_check(self):
        self.record(check_ma=0.5, check_spike_ma=3.0)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["check_current_peak_ma"], 3.65, places=6)
        self.assertAlmostEqual(figures["check_current_ma"], 0.65 + 3.0 * 0.1 / 3.0, delta=0.02)
        self.record(check_ma=0.5)
        self.assertAlmostEqual(run_bench("system", self.folder)["check_current_peak_ma"], 0.65, places=6)

    def test_flag_delays_are_not_swapped(self):
        self.record(uv_delay=160e-9, ov_delay=100e-9)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["uv_check_delay_ns"], 160.0, delta=0.5)
        self.assertAlmostEqual(figures["ov_check_delay_ns"], 100.0, delta=0.5)
        self.record(uv_delay=100e-9, ov_delay=320e-9)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["uv_check_delay_ns"], 100.0, delta=0.5)
        self.assertAlmostEqual(figures["ov_check_delay_ns"], 320.0, delta=0.5)

    def test_peaks_in_and_after_the_check_in_either_order(self):
        self.record(check_bump=0.012, after_bump=0.030)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["vout_peak_check_v"], 0.912, delta=1e-4)
        self.assertAlmostEqual(figures["vout_peak_after_v"], 0.930, delta=1e-4)
        self.record(check_bump=0.030, after_bump=0.012)
        figures = run_bench("system", self.folder)
        self.assertAlmostEqual(figures["vout_peak_check_v"], 0.930, delta=1e-4)
        self.assertAlmostEqual(figures["vout_peak_after_v"], 0.912, delta=1e-4)

    def test_comparator_that_never_asserts_fails(self):
        self.record(uv_delay=None)
        figures = run_bench("system", self.folder)
        self.assertEqual((figures["uv_check"], figures["ov_check"], figures["selftest_pass"]), (0, 1, 0))
        self.assertNotIn("uv_check_delay_ns", figures)
        self.record(ov_delay=None)
        figures = run_bench("system", self.folder)
        self.assertEqual((figures["uv_check"], figures["ov_check"], figures["selftest_pass"]), (1, 0, 0))

    def test_flag_must_be_high_from_the_first_sample(self):
        self.record(ov_delay=0.68e-6)
        self.assertEqual(run_bench("system", self.folder)["selftest_pass"], 1)
        self.record(ov_delay=0.72e-6)
        figures = run_bench("system", self.folder)
        self.assertEqual(figures["ov_check"], 0)
        self.assertEqual(figures["selftest_pass"], 0)

    def test_flag_dropping_late_in_the_check_fails(self):
        self.record(uv_gap=(73.0e-6, 73.1e-6))
        figures = run_bench("system", self.folder)
        self.assertEqual(figures["uv_check"], 0)
        self.assertEqual(figures["selftest_pass"], 0)

    def test_missing_check_phase_fails(self):
        self.record(check_enable=False)
        figures = run_bench("system", self.folder)
        self.assertEqual(figures["uv_check"], 0)
        self.assertEqual(figures["selftest_pass"], 0)

    def test_failed_sequence_fails(self):
        self.record(pass_pin=False)
        figures = run_bench("system", self.folder)
        self.assertEqual(figures["test_pass"], 0)
        self.assertEqual(figures["selftest_pass"], 0)

    def test_record_ending_too_soon_fails(self):
        self.record(stop=76e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)

    def test_missing_settle_time_fails(self):
        self.record()
        write_log(self.folder, result_time=74e-6, after_window=6e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)

    def test_settle_longer_than_the_check_fails(self):
        self.record()
        write_log(self.folder, result_time=74e-6, check_settle=3.5e-6, after_window=6e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)

    def test_garbled_check_column_fails(self):
        self.record()
        rows = (self.folder / "system.txt").read_text().splitlines()
        fields = rows[3600].split()
        fields[11] = "high"
        rows[3600] = " ".join(fields)
        (self.folder / "system.txt").write_text("\n".join(rows) + "\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)

    def test_record_without_the_check_column_fails(self):
        self.record()
        rows = (self.folder / "system.txt").read_text().splitlines()
        (self.folder / "system.txt").write_text("\n".join(" ".join(row.split()[:26]) for row in rows) + "\n")
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)

    def test_missing_record_fails(self):
        write_log(self.folder, result_time=74e-6, check_settle=0.7e-6, after_window=6e-6)
        with self.assertRaises(measure.MeasureError):
            run_bench("system", self.folder)


class CommandLine(Folder):
    def test_unknown_bench_is_refused(self):
        self.assertEqual(measure.main(["nothing"]), 2)

    def test_failure_exits_non_zero(self):
        self.assertEqual(measure.main(["dropout", str(self.folder)]), 1)


if __name__ == "__main__":
    unittest.main()
