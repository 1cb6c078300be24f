import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

U_T = 0.0259


class PassDevice(unittest.TestCase):
    def test_fit_recovers_known_law(self):
        vsg = [0.2 + 0.005 * step for step in range(120)]
        current = [extract.ekv_current(v, 4e-3, 0.41, 1.3, U_T) for v in vsg]
        i_spec, v_th, slope, rms_mv = extract.fit_ekv(vsg, current, U_T)
        self.assertAlmostEqual(i_spec / 4e-3, 1, delta=0.03)
        self.assertAlmostEqual(v_th, 0.41, delta=0.003)
        self.assertAlmostEqual(slope, 1.3, delta=0.02)
        self.assertLess(rms_mv, 0.5)

    def test_fit_needs_points_in_range(self):
        with self.assertRaises(ExtractError):
            extract.fit_ekv([0.1, 0.2], [1e-9, 2e-9], U_T)

    def test_gm_matches_derivative_and_weak_inversion(self):
        vsg = 0.55
        current = extract.ekv_current(vsg, 4e-3, 0.41, 1.3, U_T)
        numeric = (extract.ekv_current(vsg + 1e-5, 4e-3, 0.41, 1.3, U_T)
                   - extract.ekv_current(vsg - 1e-5, 4e-3, 0.41, 1.3, U_T)) / 2e-5
        self.assertAlmostEqual(extract.ekv_gm(current, 4e-3, 1.3, U_T) / numeric, 1, delta=1e-4)
        weak = 1e-9
        self.assertAlmostEqual(extract.ekv_gm(weak, 4e-3, 1.3, U_T) / (weak / (1.3 * U_T)), 1, delta=0.01)

    def test_vsg_inverts_current(self):
        vsg = extract.ekv_vsg(20e-3, 4e-3, 0.41, 1.3, U_T)
        self.assertAlmostEqual(extract.ekv_current(vsg, 4e-3, 0.41, 1.3, U_T), 20e-3, delta=1e-9)

    def test_channel_modulation(self):
        lam = 0.9
        near, far = 1e-3 * (1 + lam * 0.3), 1e-3 * (1 + lam * 0.35)
        self.assertAlmostEqual(extract.channel_modulation(near, far, 0.3, 0.35), lam, delta=1e-9)
        self.assertAlmostEqual(extract.channel_modulation(far, near, 0.35, 0.3), lam, delta=1e-9)
        with self.assertRaises(ExtractError):
            extract.channel_modulation(0.0, far, 0.3, 0.35)


class Amplifier(unittest.TestCase):
    def sweep(self, gm, source, sink, zero):
        fb = [0.5 + 0.001 * step for step in range(401)]
        current = []
        for v in fb:
            level = source if v > zero else sink
            current.append(level * math.tanh(gm * (v - zero) / level))
        return fb, current

    def test_transfer_known_answer(self):
        fb, current = self.sweep(250e-6, 30e-6, 30e-6, 0.7012)
        tail, gm, zero = extract.ea_transfer(fb, current)
        self.assertAlmostEqual(tail, 30e-6, delta=0.3e-6)
        self.assertAlmostEqual(gm / 250e-6, 1, delta=0.01)
        self.assertAlmostEqual(zero, 0.7012, delta=1e-5)

    def test_transfer_averages_unequal_limits_either_way(self):
        for source, sink in ((36e-6, 24e-6), (24e-6, 36e-6)):
            fb, current = self.sweep(250e-6, source, sink, 0.7)
            tail, _, _ = extract.ea_transfer(fb, current)
            self.assertAlmostEqual(tail, 30e-6, delta=0.3e-6)

    def test_transfer_rejects_garbled_sweeps(self):
        fb, current = self.sweep(250e-6, 30e-6, 30e-6, 0.7)
        with self.assertRaises(ExtractError):
            extract.ea_transfer(fb[::-1], current[::-1])
        with self.assertRaises(ExtractError):
            extract.ea_transfer(fb, [abs(value) + 1e-9 for value in current])
        with self.assertRaises(ExtractError):
            extract.ea_transfer(fb[:5], current[:5])

    def test_floor_is_half_current_less_half_knee(self):
        gate = [0.01 * step for step in range(121)]
        sink = [30e-6 * min(1.0, max(0.0, (v - 0.2) / 0.1)) for v in gate]
        self.assertAlmostEqual(extract.ea_floor(gate, sink, 0.05), 0.25 - 0.025, delta=1e-6)
        with self.assertRaises(ExtractError):
            extract.ea_floor(gate, [0.0] * len(gate), 0.05)

    def test_output_resistance(self):
        gate = [0.6, 0.62, 0.64]
        current = [1e-7, 0.0, -1e-7]
        self.assertAlmostEqual(extract.output_resistance(gate, current), 200e3, delta=1)
        with self.assertRaises(ExtractError):
            extract.output_resistance(gate, current[::-1])


class MillerNetwork(unittest.TestCase):
    def test_series_branch(self):
        omega = 2 * math.pi * 1e6
        rz, cc = extract.miller_branch(complex(6.5e3, -1 / (omega * 5.5e-12)), 1e6)
        self.assertAlmostEqual(rz, 6.5e3, delta=1e-6)
        self.assertAlmostEqual(cc / 5.5e-12, 1, delta=1e-9)
        with self.assertRaises(ExtractError):
            extract.miller_branch(complex(6.5e3, 1e4), 1e6)

    def test_nulling_law_either_order(self):
        gm_light, gm_heavy = 0.05, 0.3
        rz_light, rz_heavy = 80 + 245 / gm_light, 80 + 245 / gm_heavy
        for arguments in ((rz_light, rz_heavy, gm_light, gm_heavy), (rz_heavy, rz_light, gm_heavy, gm_light)):
            r_z0, n_z = extract.nulling_law(*arguments)
            self.assertAlmostEqual(r_z0, 80, delta=1e-6)
            self.assertAlmostEqual(n_z, 245, delta=1e-6)
        with self.assertRaises(ExtractError):
            extract.nulling_law(rz_heavy, rz_light, gm_light, gm_heavy)


    def test_variable_branch_removes_the_fixed_resistor(self):
        # 4.2 kohm in parallel with 50 kohm is 3.8745 kohm
        total = 1 / (1 / 4.2e3 + 1 / 50e3)
        self.assertAlmostEqual(extract.variable_branch(total, 50e3), 4.2e3, delta=1e-6)
        self.assertGreater(extract.variable_branch(25e3, 50e3), 49e3)
        for garbled in ((50e3, 50e3), (60e3, 50e3), (0.0, 50e3)):
            with self.assertRaises(ExtractError):
                extract.variable_branch(*garbled)


class AdaptiveTail(unittest.TestCase):
    def test_slope_known_answer(self):
        # 8 ua without replica current, 188 ua at 45 ua of replica current: 4 a per a
        self.assertAlmostEqual(extract.replica_slope(8e-6, 188e-6, 45e-6), 4.0, delta=1e-9)

    def test_slope_needs_a_rise_and_a_current(self):
        with self.assertRaises(ExtractError):
            extract.replica_slope(188e-6, 8e-6, 45e-6)
        with self.assertRaises(ExtractError):
            extract.replica_slope(8e-6, 188e-6, 0.0)


class Comparison(unittest.TestCase):
    def test_error_sign(self):
        self.assertAlmostEqual(extract.error_pct(110.0, 100.0), 10.0)
        self.assertAlmostEqual(extract.error_pct(90.0, 100.0), -10.0)
        with self.assertRaises(ExtractError):
            extract.error_pct(90.0, 0.0)

    def test_parameters_must_be_finite(self):
        self.assertIn(".C_C(5.500000e-12)", extract.sv_parameters({"C_C": 5.5e-12}))
        with self.assertRaises(ExtractError):
            extract.sv_parameters({"C_C": float("nan")})


if __name__ == "__main__":
    unittest.main()
