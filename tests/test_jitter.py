# ------------------------------------------------------------------------------
# test_jitter.py  --  jitter estimate measures against known answers
# ------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import jitter  # noqa: E402

PERIOD = 1 / 7e9


def ring_wave(kicks, sensitivity, step=0.2e-12, stop=None, swing=0.3, half=0.35):
    """Three-phase sine ring whose phase jumps by sensitivity(x) q at each kick."""
    stop = stop or kicks[-1][0] + 5 * PERIOD
    time = np.arange(0.0, stop, step)
    phase = np.zeros_like(time)
    jump = 0.0
    for moment, charge in kicks:
        angle = 2 * math.pi * moment / PERIOD + jump
        position = (angle / (2 * math.pi)) % 1.0
        jump += sensitivity(position) * charge
        phase[time >= moment] = jump
    angle = 2 * math.pi * time / PERIOD + phase
    columns = [half + swing * np.sin(angle - 2 * math.pi * stage / 3) for stage in range(3)]
    return np.column_stack([time] + columns)


# ------------------------------------------------------------------------------
# Crossings and phase shifts
# ------------------------------------------------------------------------------
class Crossings(unittest.TestCase):
    def test_sine_edges(self):
        time = np.linspace(0, 1e-9, 20001)
        value = np.sin(2 * math.pi * 5e9 * time - 0.3)
        rises = jitter.crossings(time, value, 0.0, True)
        falls = jitter.crossings(time, value, 0.0, False)
        first = 0.3 / (2 * math.pi * 5e9)
        self.assertAlmostEqual(rises[0], first, delta=1e-15)
        self.assertAlmostEqual(falls[0], first + 100e-12, delta=1e-15)
        self.assertEqual(len(rises), 5)

    def test_garbled_input(self):
        with self.assertRaises(jitter.BenchError):
            jitter.crossings([0, 1, 2], [0, 1], 0.5, True)
        with self.assertRaises(jitter.BenchError):
            jitter.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, True)
        with self.assertRaises(jitter.BenchError):
            jitter.crossings([0, 2, 1], [0, 1, 0], 0.5, True)


class PhaseShifts(unittest.TestCase):
    def test_known_shifts(self):
        # crossings of two kinds, delayed by +300 fs, advanced by 150 fs, then +50 fs
        kicks = np.array([1e-9, 1.6e-9, 2.2e-9])
        shifts = np.array([300e-15, -150e-15, 50e-15])
        sets = []
        for offset in (10e-12, 80e-12):
            times = offset + np.arange(25) * PERIOD
            for moment, shift in zip(kicks, shifts):
                times = np.where(times > moment, times + shift, times)
            sets.append(times)
        period, found, residual = jitter.phase_shifts(sets, kicks, PERIOD, settle=0.5)
        self.assertAlmostEqual(period, PERIOD, delta=1e-18)
        np.testing.assert_allclose(found, shifts, atol=1e-17)
        self.assertLess(residual, 1e-17)

    def test_gap_without_crossings(self):
        sets = [np.arange(20) * PERIOD]
        kicks = [1e-9, 1.0001e-9]
        with self.assertRaises(jitter.BenchError):
            jitter.phase_shifts(sets, kicks, PERIOD)

    def test_kick_phase(self):
        rises = np.array([0.0, PERIOD, 2 * PERIOD])
        phases = jitter.kick_phases([0.25 * PERIOD, 1.75 * PERIOD], rises, PERIOD)
        np.testing.assert_allclose(phases, [0.25, 0.75])


class LockPoint(unittest.TestCase):
    # f = 7 + 4 (v - 0.35) - 2 (v - 0.35)^2 GHz: 7.0 GHz at 0.35 V with 4 GHz/V
    def test_quadratic(self):
        levels = [0.2625, 0.35, 0.4375]
        frequencies = [1e9 * (7 + 4 * (v - 0.35) - 2 * (v - 0.35) ** 2) for v in levels]
        step, vctl, kvco = jitter.lock_point(levels, frequencies, 7e9)
        self.assertEqual(step, 0)
        self.assertAlmostEqual(vctl, 0.35, delta=1e-9)
        self.assertAlmostEqual(kvco, 4e9, delta=1e3)

    def test_band_steps(self):
        levels = [0.2625, 0.35, 0.4375]
        self.assertEqual(jitter.lock_point(levels, [7.1e9, 7.4e9, 7.7e9], 7e9)[0], 1)
        self.assertEqual(jitter.lock_point(levels, [6.1e9, 6.4e9, 6.7e9], 7e9)[0], -1)

    def test_falling_or_missing(self):
        with self.assertRaises(jitter.BenchError):
            jitter.lock_point([0.2625, 0.35, 0.4375], [7.4e9, 7.0e9, 6.6e9], 7e9)
        with self.assertRaises(jitter.BenchError):
            jitter.lock_point([0.2625, 0.35, 0.4375], [6.6e9, float("nan"), 7.4e9], 7e9)
        with self.assertRaises(jitter.BenchError):
            jitter.lock_point([0.2625, 0.35], [6.6e9, 7.4e9], 7e9)


class Resampling(unittest.TestCase):
    def test_periodic_wrap(self):
        values = jitter.periodic_resample([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], np.array([0.0, 0.3, 0.95]))
        np.testing.assert_allclose(values, [1.5, 2.0, 1.75])

    def test_log_log(self):
        density = jitter.log_resample([1e6, 1e8], [1e-10, 1e-14], np.array([1e7]))
        self.assertAlmostEqual(density[0] / 1e-12, 1.0, places=9)


class ImpulseSensitivity(unittest.TestCase):
    def test_sine_ring(self):
        # ISF of 0.02 + 0.03 cos(2 pi x) rad/fC, read back at every kick phase
        def sensitivity(position):
            return (0.02 + 0.03 * math.cos(2 * math.pi * position)) * 1e15

        original = (jitter.KICK_START, jitter.PHASES)
        jitter.KICK_START, jitter.PHASES = 1.5e-9, 12
        try:
            bench = jitter.Bench.__new__(jitter.Bench)
            kicks = bench.kick_schedule()
            wave = ring_wave(kicks, sensitivity)
            phases, values, ratio, residual, period, points = jitter.analyse_isf(wave, kicks, 0.35)
        finally:
            jitter.KICK_START, jitter.PHASES = original
        expected = 0.02 + 0.03 * np.cos(2 * math.pi * phases)
        np.testing.assert_allclose(values * 1e-15, expected, atol=5e-4)
        self.assertAlmostEqual(ratio, 1.0, delta=0.02)
        self.assertAlmostEqual(period, PERIOD, delta=1e-16)
        self.assertEqual(len(points), 12)
        # r0 rises through mid-swing at phase 0, while r2 sits 120 degrees behind
        self.assertAlmostEqual(points[0][1], 0.35, delta=0.01)
        self.assertAlmostEqual(points[0][0], 0.35 + 0.3 * math.sin(-4 * math.pi / 3), delta=0.01)


# ------------------------------------------------------------------------------
# Loop, ring noise and integration
# ------------------------------------------------------------------------------
class Loop(unittest.TestCase):
    # R1 10k, C1 8p, C2 1p, Icp 50 uA, Kvco 1.6875 GHz/V, N 20: unity gain at
    # 3.75e7 rad/s with 48.83292 degrees of margin after a 4 ns period's delay
    def test_unity_gain(self):
        frequency = 3.75e7 / (2 * math.pi)
        gain = jitter.open_loop(frequency, 50e-6, 10e3, 8e-12, 1e-12, 1.6875e9, 20, 4e-9)
        self.assertAlmostEqual(abs(gain), 1.0, delta=1e-9)
        self.assertAlmostEqual(math.degrees(np.angle(gain)) + 180, 48.83292, delta=1e-3)


class RingNoise(unittest.TestCase):
    def test_white_through_rms(self):
        grid = np.arange(24) / 24
        sensitivity = 2e13 * np.sin(2 * math.pi * grid)
        white = np.full((24, 2), 1e-22)
        flicker = np.zeros((1, 24, 2))
        frequency = np.array([1e6, 1e7])
        result = jitter.ring_phase_noise(frequency, sensitivity, white, flicker)
        expected = 3 * 0.5 * 4e26 * 1e-22 / (2 * math.pi * frequency) ** 2
        np.testing.assert_allclose(result, expected, rtol=1e-9)

    def test_flicker_through_mean(self):
        grid = np.arange(24) / 24
        frequency = np.array([1e6])
        white = np.zeros((24, 1))
        flicker = np.full((1, 24, 1), 4e-22)
        odd = jitter.ring_phase_noise(frequency, 2e13 * np.sin(2 * math.pi * grid), white, flicker)
        self.assertLess(odd[0], 1e-20)
        offset = jitter.ring_phase_noise(frequency, 2e13 + 0 * grid, white, flicker)
        self.assertAlmostEqual(offset[0] / (3 * 4e26 * 4e-22 / (2 * math.pi * 1e6) ** 2), 1.0, places=9)

    def test_devices_on_opposite_half_cycles(self):
        # ISF A sin(2 pi x); one device conducts on the first half, the other on
        # the second, each with flicker S. Each sees a mean ISF of +-A/pi, so the
        # two add to 2 A^2 S / pi^2 for each stage.
        points = 240
        grid = (np.arange(points) + 0.5) / points
        sensitivity = 2e13 * np.sin(2 * math.pi * grid)
        frequency = np.array([1e6, 1e7])
        first = np.where(grid < 0.5, 1.0, 0.0)[:, None] * np.array([4e-22, 4e-23])
        flicker = np.stack([first, first[::-1]])
        white = np.zeros((points, 2))
        result = jitter.ring_phase_noise(frequency, sensitivity, white, flicker)
        expected = 3 * 2 * 4e26 * np.array([4e-22, 4e-23]) / math.pi ** 2 / (2 * math.pi * frequency) ** 2
        np.testing.assert_allclose(result, expected, rtol=1e-3)

        # the densities summed before the weighting cancel to nothing
        summed = 3 * np.mean(sensitivity[:, None] * np.sqrt(flicker.sum(axis=0)), axis=0) ** 2
        summed = summed / (2 * math.pi * frequency) ** 2
        self.assertTrue(np.all(summed < 1e-6 * expected))

    def test_one_device_twice_as_noisy(self):
        grid = np.arange(24) / 24
        frequency = np.array([1e6])
        sensitivity = 2e13 + 1e13 * np.cos(2 * math.pi * grid)
        base = np.full((24, 1), 1e-22)
        white = np.zeros((24, 1))
        single = jitter.ring_phase_noise(frequency, sensitivity, white, np.stack([base, base]))
        double = jitter.ring_phase_noise(frequency, sensitivity, white, np.stack([base, 2 * base]))
        self.assertAlmostEqual(double[0] / single[0], 1.5, places=9)

    def test_garbled_ring_noise(self):
        grid = np.arange(24) / 24
        frequency = np.array([1e6, 1e7])
        white = np.zeros((24, 2))
        with self.assertRaises(jitter.BenchError):
            jitter.ring_phase_noise(frequency, grid, white, np.zeros((24, 2)))
        with self.assertRaises(jitter.BenchError):
            jitter.ring_phase_noise(frequency, grid, white, np.zeros((2, 23, 2)))
        bad = np.zeros((1, 24, 2))
        bad[0, 3, 1] = float("nan")
        with self.assertRaises(jitter.BenchError):
            jitter.ring_phase_noise(frequency, grid, white, bad)


class NoiseDeck(unittest.TestCase):
    def test_ring_deck_without_loads(self):
        environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
                       "SIGNOFF_VDD": "0.7", "PDK_ROOT": "/pdk"}
        bench = jitter.Bench(environment)
        state = {"xvco.r1": 0.7, "xdiv.n1": 0.1, "xbuf.x1": 0.0, "out": 0.7}
        full = "\n".join(bench.noise_deck(4, 0.3, [(0.38, 0.03)], state))
        bare = "\n".join(bench.noise_deck(4, 0.3, [(0.38, 0.03)], state, loads=False))
        for text in (full, bare):
            self.assertIn("xvco vdd 0 vctl", text)
            self.assertIn(".nodeset v(xvco.r1)=0.700000", text)
            self.assertIn(".nodeset v(out)=0.700000", text)
            self.assertIn("vhold2 xvco.r2 0 dc 0.380000", text)
        self.assertIn("xdiv vddl 0 out", full)
        self.assertIn("xbuf vddl 0 out", full)
        self.assertIn(".nodeset v(xdiv.n1)", full)
        self.assertNotIn("xdiv", bare)
        self.assertNotIn("xbuf", bare)


class FilledBiasPoint(unittest.TestCase):
    @staticmethod
    def points(count=24):
        white = [np.array([1e-22, 2e-22]) * (index + 1) ** 2 for index in range(count)]
        flicker = [np.array([[3e-22, 1e-23], [5e-22, 7e-23]]) * (index + 1) for index in range(count)]
        return white, flicker

    def test_mean_of_neighbours(self):
        white, flicker = self.points()
        white[20] = None
        flicker[20] = None
        filled_white, filled_flicker, filled = jitter.fill_bias_point(white, flicker)
        self.assertEqual(filled, [20])
        self.assertEqual(filled_white.shape, (24, 2))
        self.assertEqual(filled_flicker.shape, (24, 2, 2))
        np.testing.assert_allclose(filled_white[20], 0.5 * (400 + 484) * np.array([1e-22, 2e-22]), rtol=1e-12)
        np.testing.assert_allclose(filled_flicker[20], 21 * np.array([[3e-22, 1e-23], [5e-22, 7e-23]]), rtol=1e-12)
        np.testing.assert_allclose(filled_white[19], 400 * np.array([1e-22, 2e-22]), rtol=1e-12)

    def test_neighbours_wrap(self):
        for index, before, after in ((0, 23, 1), (23, 22, 0)):
            white, flicker = self.points()
            white[index] = None
            flicker[index] = None
            filled_white, filled_flicker, filled = jitter.fill_bias_point(white, flicker)
            self.assertEqual(filled, [index])
            expected = 0.5 * ((before + 1) ** 2 + (after + 1) ** 2) * np.array([1e-22, 2e-22])
            np.testing.assert_allclose(filled_white[index], expected, rtol=1e-12)
            expected = 0.5 * (before + after + 2) * np.array([[3e-22, 1e-23], [5e-22, 7e-23]])
            np.testing.assert_allclose(filled_flicker[index], expected, rtol=1e-12)

    def test_nothing_missing(self):
        white, flicker = self.points()
        filled_white, filled_flicker, filled = jitter.fill_bias_point(white, flicker)
        self.assertEqual(filled, [])
        np.testing.assert_array_equal(filled_white, np.array(white))
        np.testing.assert_array_equal(filled_flicker, np.array(flicker))

    def test_two_missing_or_garbled(self):
        white, flicker = self.points()
        white[5] = None
        flicker[17] = None
        with self.assertRaises(jitter.BenchError):
            jitter.fill_bias_point(white, flicker)
        white, flicker = self.points()
        with self.assertRaises(jitter.BenchError):
            jitter.fill_bias_point(white, flicker[:23])
        with self.assertRaises(jitter.BenchError):
            jitter.fill_bias_point(white[:2], flicker[:2])


# ------------------------------------------------------------------------------
# Supply, pump and filter values
# ------------------------------------------------------------------------------
class Supply(unittest.TestCase):
    def test_pushing_known(self):
        # 6.96 and 7.04 GHz at 0.693 and 0.707 V: 80 MHz over 14 mV
        self.assertAlmostEqual(jitter.supply_pushing(6.96e9, 7.04e9, 0.7) / (80e6 / 0.014), 1.0, places=12)
        self.assertAlmostEqual(jitter.supply_pushing(7.04e9, 6.96e9, 0.7) / (-80e6 / 0.014), 1.0, places=12)

    def test_pushing_garbled(self):
        for low, high in ((0.0, 7e9), (7e9, float("nan")), (-7e9, 7e9)):
            with self.assertRaises(jitter.BenchError):
                jitter.supply_pushing(low, high, 0.7)

    def test_supply_jitter_known(self):
        # white frequency noise K^2 S: S_phi = K^2 S / f^2, so over 1 to 125 MHz
        # the variance is K^2 S (1/f1 - 1/f2); 5 GHz/V and 100 nV/rtHz give 11.32 ps
        grid = np.logspace(6, math.log10(125e6), 801)
        density = jitter.supply_phase_noise(grid, 5e9, 100e-9)
        value = jitter.integrated_jitter(grid, density / 2, 7e9)
        expected = math.sqrt(25e18 * 1e-14 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * 7e9)
        self.assertAlmostEqual(value / expected, 1.0, places=4)
        self.assertAlmostEqual(value * 1e12, 11.32, delta=0.01)
        doubled = jitter.integrated_jitter(grid, jitter.supply_phase_noise(grid, -10e9, 100e-9) / 2, 7e9)
        self.assertAlmostEqual(doubled / value, 2.0, places=6)

    def test_supply_garbled(self):
        with self.assertRaises(jitter.BenchError):
            jitter.supply_phase_noise(np.array([1e6]), float("nan"))
        with self.assertRaises(jitter.BenchError):
            jitter.supply_phase_noise(np.array([1e6]), 5e9, -1e-7)


class PumpAndFilter(unittest.TestCase):
    def test_pump_current(self):
        self.assertAlmostEqual(jitter.pump_current(52e-6, -48e-6), 50e-6, delta=1e-15)
        self.assertAlmostEqual(jitter.pump_current(48e-6, -52e-6), 50e-6, delta=1e-15)

    def test_pump_sign_or_size(self):
        for up, down in ((-50e-6, 50e-6), (50e-6, 50e-6), (-50e-6, -50e-6), (50e-6, -110e-6),
                         (110e-6, -50e-6), (50e-6, float("nan")), (0.0, -50e-6)):
            with self.assertRaises(jitter.BenchError):
                jitter.pump_current(up, down)

    def test_filter_values(self):
        log = "up_current = 5.04E-05\nlpf_r1 = 7000\nlpf_c1 = 1.2E-11\nlpf_c2 = 4E-13\n"
        self.assertEqual(jitter.filter_values(log), (7000.0, 1.2e-11, 4e-13))

    def test_filter_missing_or_garbled(self):
        for log in ("lpf_r1 = 7000\nlpf_c1 = 1.2E-11\n", "lpf_r1 = 7000\nlpf_c1 = abc\nlpf_c2 = 4E-13\n",
                    "lpf_r1 = 0\nlpf_c1 = 1.2E-11\nlpf_c2 = 4E-13\n", "lpf_r1 = nan\nlpf_c1 = 1\nlpf_c2 = 1\n"):
            with self.assertRaises((jitter.BenchError, ValueError)):
                jitter.filter_values(log)

    def test_swapped_capacitors_move_shaping(self):
        # the filter values set the loop: C1 and C2 swapped lower the gain at 8 MHz
        # by the ratio of the total capacitance seen above the zero
        frequency = 8e6
        normal = jitter.open_loop(frequency, 50e-6, 7e3, 12e-12, 0.4e-12, 4.2e9, 28, 4e-9)
        swapped = jitter.open_loop(frequency, 50e-6, 7e3, 0.4e-12, 12e-12, 4.2e9, 28, 4e-9)
        self.assertGreater(abs(normal) / abs(swapped), 2.0)


class Integration(unittest.TestCase):
    def test_white_phase_noise(self):
        # -120 dBc/Hz from 1 to 125 MHz: 2.48e-4 rad^2, 15.75 mrad, 358.0 fs at 7 GHz
        grid = np.logspace(6, math.log10(125e6), 801)
        value = jitter.integrated_jitter(grid, np.full(grid.shape, 1e-12), 7e9)
        self.assertAlmostEqual(value * 1e15, math.sqrt(2 * 1e-12 * 124e6) / (2 * math.pi * 7e9) * 1e15, delta=0.05)
        self.assertAlmostEqual(value * 1e15, 358.0, delta=0.5)

    def test_band_not_covered(self):
        grid = np.logspace(6, 8, 101)
        with self.assertRaises(jitter.BenchError):
            jitter.integrated_jitter(grid, np.full(grid.shape, 1e-12), 7e9)

    def test_negative_level(self):
        grid = np.logspace(6, 9, 101)
        level = np.full(grid.shape, 1e-12)
        level[5] = -1e-12
        with self.assertRaises(jitter.BenchError):
            jitter.integrated_jitter(grid, level, 7e9)

    def test_shares_follow_sources(self):
        grid = np.logspace(6, 8, 201)
        for first, second in ((1e-12, 3e-12), (3e-12, 1e-12)):
            sources = {"pump": np.full(grid.shape, first), "ring": np.full(grid.shape, second)}
            transfer = {"pump": np.ones(grid.shape), "ring": np.ones(grid.shape)}
            _, total, shares = jitter.budget(grid, sources, transfer)
            self.assertAlmostEqual(shares["pump"], 100 * first / (first + second), places=6)
            self.assertAlmostEqual(shares["ring"], 100 * second / (first + second), places=6)
            np.testing.assert_allclose(total, first + second)


class Table(unittest.TestCase):
    def test_plot_needs_every_column(self):
        grid = np.array([1e6, 1e7])
        closed = {name: np.full(2, 1e-12) for name in jitter.SOURCES}
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        folder = temporary.name
        table = os.path.join(folder, "phase_noise.txt")
        jitter.write_table(table, grid, closed, np.full(2, 5e-12), np.full(2, 2e-12))
        with open(table) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[1].split()[-1], "supply")
        self.assertAlmostEqual(float(lines[2].split()[-1]), 10 * math.log10(1e-12), places=3)
        with open(table, "w") as handle:
            handle.write("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
        with self.assertRaises(jitter.BenchError):
            jitter.plot(table, os.path.join(folder, "out.png"), "test")


class HeldStates(unittest.TestCase):
    NAMES = ["time", "v(xvco.r1)", "v(ibias)", "v(vdd)", "v(xvco.r2)", "v(band3i)", "i(vvco)", "vvco#branch"]

    def values(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        return np.column_stack([time, [0.0, 0.2, 0.4, 0.6], [0.1, 0.3, 0.3, 0.3], np.full(4, 0.7),
                                np.full(4, 0.35), np.zeros(4), np.full(4, -1e-3), np.full(4, -1e-3)])

    def test_states_at_times(self):
        states = jitter.held_nodes(self.NAMES, self.values(), [1.5e-9, 3e-9])
        self.assertEqual(sorted(states[0]), ["ibias", "xvco.r1"])
        self.assertAlmostEqual(states[0]["xvco.r1"], 0.3, places=12)
        self.assertAlmostEqual(states[1]["xvco.r1"], 0.6, places=12)
        self.assertAlmostEqual(states[0]["ibias"], 0.3, places=12)

    def test_garbled_states(self):
        values = self.values()
        with self.assertRaises(jitter.BenchError):
            jitter.held_nodes(["t"] + self.NAMES[1:], values, [1e-9])
        with self.assertRaises(jitter.BenchError):
            jitter.held_nodes(self.NAMES, values, [1e-9, 4e-9])
        values[2, 1] = float("nan")
        with self.assertRaises(jitter.BenchError):
            jitter.held_nodes(self.NAMES, values, [2e-9])


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------
RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.nmp0\tvoltage-density
\t3\tonoise_n.xvco.nmp0_1overf\tvoltage-density
\t4\tonoise_r.xlpf.r1_thermal\tvoltage-density
Values:
 0\t1.0e6
\t5.0e-9
\t4.0e-9
\t3.0e-9
\t2.0e-9

 1\t1.0e7
\t3.0e-9
\t2.0e-9
\t1.0e-9
\t2.0e-9

"""


class RawFiles(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_read_and_group(self):
        names, values = jitter.read_raw(self.write(RAW))
        self.assertEqual(names[2], "onoise_n.xvco.nmp0")
        np.testing.assert_allclose(values[:, 0], [1e6, 1e7])
        total, flicker = jitter.noise_devices(names, values)
        np.testing.assert_allclose(total[("xvco", "nmp0")], [16e-18, 4e-18])
        np.testing.assert_allclose(flicker[("xvco", "nmp0")], [9e-18, 1e-18])
        self.assertNotIn(("xlpf", "r1"), total)

    def test_missing_file(self):
        with self.assertRaises(jitter.BenchError):
            jitter.read_raw("/nonexistent/noise.raw")

    def test_truncated_values(self):
        with self.assertRaises(jitter.BenchError):
            jitter.read_raw(self.write(RAW[:RAW.rindex("2.0e-9")]))

    def test_garbled_value(self):
        with self.assertRaises(jitter.BenchError):
            jitter.read_raw(self.write(RAW.replace("3.0e-9\n\t2.0e-9\n\t1.0e-9", "3.0e-9\n\tabc\n\t1.0e-9")))

    def test_missing_measure(self):
        self.assertAlmostEqual(jitter.printed("up_width            =  2.97e-11 targ= 1", "up_width"), 2.97e-11)
        with self.assertRaises(jitter.BenchError):
            jitter.printed("dn_width = failed", "up_width")


if __name__ == "__main__":
    unittest.main()
