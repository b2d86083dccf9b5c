import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import roval  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333e-5


# IDEAL BLOCKS
# A pnp with VEB = VT ln(I / Is), a flat resistor, a diode with VGS = 0.6 V + 0.1 V ln(I / 1 uA)
# and a copy with no channel-length effect, so the model's answers are known in closed form.

def ideal_blocks(resistance=107e3, saturation=1e-17, copy_slope=0.0):
    temps = blocks.TEMPS
    ln_current = np.arange(-18.5, -10.5, 0.01)
    thermal = BOLTZMANN_OVER_CHARGE * (temps[:, None] + 273.15)
    drain = np.arange(0.5, 0.951, 0.005)
    ln_diode = np.arange(-15.2, -12.6, 0.01)
    return {
        "temps": temps,
        "pnp_ln_current": ln_current,
        "pnp_veb": thermal * (ln_current[None, :] - math.log(saturation)),
        "resistor_ohm": np.full(len(temps), resistance),
        "diode_ln_current": ln_diode,
        "diode_vgs": np.tile(0.6 + 0.1 * (ln_diode - math.log(1e-6)), (len(temps), 1)),
        "drain_v": drain,
        "copy_a": np.tile(1e-6 * (1 - copy_slope * drain), (len(temps), 1)),
        "unit_a": np.tile(1e-6 * (1 - copy_slope * drain), (len(temps), 1)),
    }


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


class PtatCore(unittest.TestCase):

    def test_current_is_vt_ln64_over_r(self):
        model = roval.Blocks(ideal_blocks())
        for temp in (0.0, 27.0, 85.0):
            expected = thermal_voltage(temp) * math.log(64) / 107e3
            self.assertAlmostEqual(float(roval.ptat_current(model, temp)) / expected, 1.0, places=4)

    def test_offset_adds_to_the_resistor_voltage(self):
        model = roval.Blocks(ideal_blocks())
        expected = (thermal_voltage(27.0) * math.log(64) + 2e-3) / 107e3
        self.assertAlmostEqual(float(roval.ptat_current(model, 27.0, offset=2e-3)) / expected, 1.0, places=4)
        lower = (thermal_voltage(27.0) * math.log(64) - 2e-3) / 107e3
        self.assertAlmostEqual(float(roval.ptat_current(model, 27.0, offset=-2e-3)) / lower, 1.0, places=4)

    def test_ratio_error_acts_through_the_log(self):
        model = roval.Blocks(ideal_blocks())
        expected = thermal_voltage(27.0) * math.log(64 * 1.1) / 107e3
        self.assertAlmostEqual(float(roval.ptat_current(model, 27.0, ratio_error=0.1)) / expected, 1.0, places=4)

    def test_vref_is_the_diode_at_the_copied_current(self):
        model = roval.Blocks(ideal_blocks())
        current = thermal_voltage(27.0) * math.log(64) / 107e3
        expected = 0.6 + 0.1 * math.log(current / 1e-6)
        self.assertAlmostEqual(float(roval.vref(model, 27.0)), expected, places=5)
        self.assertAlmostEqual(float(roval.vref(model, 27.0, copy_error=0.05)), expected + 0.1 * math.log(1.05), places=5)
        self.assertAlmostEqual(float(roval.vref(model, 27.0, diode_shift=-3e-3)), expected - 3e-3, places=5)

    def test_copy_ratio_follows_the_drains(self):
        model = roval.Blocks(ideal_blocks(copy_slope=0.2))
        self.assertAlmostEqual(float(model.copy_ratio(0.7, 0.8, 27.0)), (1 - 0.14) / (1 - 0.16), places=6)
        self.assertAlmostEqual(float(model.copy_ratio(0.8, 0.7, 27.0)), (1 - 0.16) / (1 - 0.14), places=6)

    def test_temperature_between_rows_is_interpolated(self):
        data = ideal_blocks()
        data["resistor_ohm"] = 100e3 * (1 + 5e-4 * (blocks.TEMPS - 27.0))
        model = roval.Blocks(data)
        self.assertAlmostEqual(model.resistance(27.0), 100e3, places=3)
        self.assertAlmostEqual(float(model.veb(1e-6, 27.0)), thermal_voltage(27.0) * math.log(1e-6 / 1e-17), places=4)

    def test_current_outside_the_bench_fails(self):
        model = roval.Blocks(ideal_blocks())
        with self.assertRaises(ValueError):
            model.vgs(10e-6, 27.0)
        with self.assertRaises(ValueError):
            model.veb(1e-6, 90.0)


class CurveError(unittest.TestCase):

    def test_largest_gap_of_either_sign(self):
        self.assertAlmostEqual(roval.curve_error([0.700, 0.702, 0.699], [0.700, 0.700, 0.700]), 0.002)
        self.assertAlmostEqual(roval.curve_error([0.700, 0.698, 0.701], [0.700, 0.700, 0.700]), 0.002)
        self.assertAlmostEqual(roval.curve_error([0.700, 0.700, 0.700], [0.700, 0.702, 0.699]), 0.002)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(ValueError):
            roval.curve_error([0.7, 0.7], [0.7, 0.7, 0.7])
        with self.assertRaises(ValueError):
            roval.curve_error([], [])


class Mismatch(unittest.TestCase):

    def test_pair_offset(self):
        pair = {"sigma_v": 1e-3, "volts_per_ln_current": 0.05}
        self.assertAlmostEqual(roval.pair_offset(pair, {"sigma_v": 0.0, "volts_per_ln_current": 0.1}), math.sqrt(2) * 1e-3)
        # a load at twice the pair's volts per e of current is referred at half its spread
        load = {"sigma_v": 2e-3, "volts_per_ln_current": 0.1}
        self.assertAlmostEqual(roval.pair_offset(pair, load), math.sqrt(2) * math.hypot(1e-3, 1e-3))

    def test_sigmas(self):
        device = {"sigma_v": 1e-3, "volts_per_ln_current": 0.1}
        matched = {name: dict(device) for name, *_ in blocks.MATCHED}
        matched["pnp"]["sigma_v"] = 0.0
        found = roval.sigmas(matched)
        self.assertAlmostEqual(found["copy"], 0.01 * math.sqrt(2))
        self.assertAlmostEqual(found["ratio"], 0.01 * math.sqrt(1 + 1 / 8))
        self.assertAlmostEqual(found["diode_v"], 1e-3)
        self.assertAlmostEqual(found["core_offset_v"], math.sqrt(2) * math.hypot(1e-3, 1e-3))


class WakeResponse(unittest.TestCase):

    def wake(self, slew, bump=0.0):
        time = np.arange(0.0, 8e-6, 1e-9)
        after = time >= 2.2e-6
        vref = np.where(after, 0.7 + bump * np.exp(-(time - 2.2e-6) / 1e-6), 0.7)
        data = {
            "release_t": time + 1e-6, "release_vref": vref, "release_vref_final": 0.7,
            "release_at_s": 1e-6, "boost_at_s": 3.2e-6, "boost_decay_s": 1e-6,
            "follower_slew_normal_v_per_s": slew, "follower_slew_boost_v_per_s": slew,
            "follower_f3db_normal_hz": 1e9, "follower_f3db_boost_hz": 1e9,
            "follower_offset_normal_v": 0.0, "follower_offset_boost_v": 0.0,
        }
        return roval.Wake(data)

    def test_slew_limited_settling(self):
        # 0.7 V at 1 V/us is within 7 mV after 0.693 us
        final, ready_error, settle = self.wake(1e6).response(
            np.array([0.7]), np.array([0.0]), np.array([4e-6]), np.array([4.2e-6]), 5e-6, step=1e-9)
        self.assertAlmostEqual(settle[0] * 1e6, 0.693, delta=0.003)
        self.assertLess(ready_error[0], 1e-6)
        self.assertAlmostEqual(final[0], 0.7)
        final, _, settle = self.wake(2e6).response(
            np.array([0.7]), np.array([0.0]), np.array([4e-6]), np.array([4.2e-6]), 5e-6, step=1e-9)
        self.assertAlmostEqual(settle[0] * 1e6, 0.3465, delta=0.003)

    def test_offset_step_after_boost_is_seen_from_ready(self):
        wake = self.wake(1e7)
        wake.offset = {"normal": 0.0, "boost": -0.004}
        # after BOOST falls the 4 mV offset fades by e every microsecond; READY is 0.4 us later
        _, ready_error, _ = wake.response(np.array([0.7]), np.array([0.0]), np.array([2e-6]), np.array([2.4e-6]), 6e-6)
        self.assertAlmostEqual(ready_error[0] * 1000, 4 * math.exp(-0.4), delta=0.05)


    def test_vref_bump_after_boost_is_seen_from_ready(self):
        # a 2 mV bump on VREF when BOOST falls, fading by e every microsecond; READY is 0.4 us later
        wake = self.wake(1e7, bump=0.002)
        _, ready_error, _ = wake.response(np.array([0.7]), np.array([0.0]), np.array([2e-6]), np.array([2.4e-6]), 6e-6)
        self.assertAlmostEqual(ready_error[0] * 1000, 2 * math.exp(-0.4), delta=0.05)
        wake = self.wake(1e7, bump=-0.002)
        _, ready_error, _ = wake.response(np.array([0.7]), np.array([0.0]), np.array([2e-6]), np.array([2.4e-6]), 6e-6)
        self.assertAlmostEqual(ready_error[0] * 1000, 2 * math.exp(-0.4), delta=0.05)


class Frames(unittest.TestCase):

    def test_frame_current(self):
        data = {"supply_boost_a": 60e-6, "supply_normal_a": 30e-6, "boost_decay_s": 1e-6,
                "start_charge_c": 10e-12, "supply_pd_a": 1e-9}
        boost = 41.5 * 50e-9
        after = 8e-6 - boost
        expected = (10e-12 + 60e-6 * boost + 30e-6 * after + 30e-6 * 1e-6 * (1 - math.exp(-after / 1e-6))
                    + 1e-9 * 12e-6) / 20e-6
        self.assertAlmostEqual(roval.frame_current(data, 40, 8e-6, 20e-6) / expected, 1.0, places=9)
        self.assertLess(roval.frame_current(data, 40, 8e-6, 40e-6), roval.frame_current(data, 40, 8e-6, 20e-6))

    def test_wake_cycles_is_six_bits(self):
        with self.assertRaises(ValueError):
            roval.frames(None, {}, 27.0, 64, 8e-6, 20e-6, 10, 1)


class ReleaseFit(unittest.TestCase):

    def release(self, decay):
        time = np.arange(0.0, 12e-6, 2e-9)
        supply = np.where(time < 1e-6, 1e-9, 60e-6)
        fading = time >= 3.2e-6
        supply = np.where(fading, 28e-6 + 32e-6 * np.exp(-(time - 3.2e-6) / decay), supply)
        return {"release_t": time, "release_vref": np.where(time < 1e-6, 0.0, 0.734),
                "release_supply": supply, "supply_boost_a": 60e-6}

    def test_decay_is_recovered(self):
        found = roval.release_figures(self.release(1.2e-6))
        self.assertAlmostEqual(found["boost_decay_s"] / 1.2e-6, 1.0, delta=0.02)
        self.assertAlmostEqual(found["supply_pd_a"], 1e-9)
        self.assertAlmostEqual(found["start_charge_c"], 0.0, delta=1e-15)

    def test_no_decay_fails(self):
        data = self.release(1.2e-6)
        data["release_supply"] = np.where(data["release_t"] < 1e-6, 1e-9, 60e-6)
        with self.assertRaises(ValueError):
            roval.release_figures(data)


class BenchOutputs(unittest.TestCase):

    def test_printed_value(self):
        log = "Doing analysis\nf3db = 1.102678e+06\nvbuf_noise_uv = 1.355798e+02\n"
        self.assertEqual(blocks.printed(log, "f3db"), 1.102678e6)
        self.assertEqual(blocks.printed(log, "vbuf_noise_uv"), 135.5798)

    def test_missing_or_garbled_value_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.printed("f3db = 1e6\n", "slew_v_per_us")
        with self.assertRaises(blocks.BenchError):
            blocks.printed("f3db = nan\n", "f3db")

    def test_garbled_printed_value_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.printed("f3db = 1e6\nf3db = failed\n", "f3db")

    def test_sweep_reshapes_by_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.dat"
            temps = np.array([0.0, 50.0])
            rows = [f"{x:.3f} {x + 10 * k:.3f}" for k in range(2) for x in (1.0, 2.0, 3.0)]
            path.write_text("\n".join(rows) + "\n")
            x, values = blocks.sweep(path, temps)
            self.assertEqual(list(x), [1.0, 2.0, 3.0])
            self.assertEqual(values[1].tolist(), [11.0, 12.0, 13.0])

    def test_garbled_or_short_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.dat"
            path.write_text("1.0 0.5\n2.0 nanx\n")
            with self.assertRaises(blocks.BenchError):
                blocks.table(path, 1)
            path.write_text("1.0 0.5\n2.0 0.6\n3.0 0.7\n")
            with self.assertRaises(blocks.BenchError):
                blocks.sweep(path, np.array([0.0, 50.0]))
            path.write_text("1.0 0.5\n2.0 nan\n")
            with self.assertRaises(blocks.BenchError):
                blocks.table(path, 1)
            path.write_text("1.0 0.5 1.0 0.6\n2.0 0.5 2.1 0.6\n")
            with self.assertRaises(blocks.BenchError):
                blocks.table(path, 2)
            path.write_text("1.0 0.5 1.0\n")
            with self.assertRaises(blocks.BenchError):
                blocks.table(path, 1)
            with self.assertRaises(blocks.BenchError):
                blocks.table(Path(folder) / "missing.dat", 1)

    def test_unfilled_deck_field_fails(self):
        self.assertEqual(blocks.compose("x $ROOT y", {"ROOT": "/r"}), "x /r y")
        with self.assertRaises(blocks.BenchError):
            blocks.compose(".include $SIGNOFF_HEADER", {"ROOT": "/r"})


if __name__ == "__main__":
    unittest.main()
