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
TIMING = {"start_cycles": 20, "sample_cycles": 20, "cold_settle_cycles": 30, "cold_ready_edges": 34}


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
            "wake_plain": {"time_s": time, "vref_v": vref, "boost_s": 2.2e-6, "final_v": 0.7},
            "decay_plain_s": 1e-6,
            "follower_slew_normal_v_per_s": slew, "follower_slew_boost_v_per_s": slew,
            "follower_f3db_normal_hz": 1e9, "follower_f3db_boost_hz": 1e9,
            "follower_offset_normal_v": 0.0, "follower_offset_boost_v": 0.0,
        }
        return roval.Wake(data)

    def warm(self, step):
        # VREF from the held PGH, stepping by step when SAMPLE rises at 1.075 us, BOOST falling at 2.075 us
        time = np.arange(0.0, 8e-6, 1e-9)
        vref = np.where(time >= 1.075e-6, 0.7, 0.7 - step)
        data = {
            "wake_warm": {"time_s": time, "vref_v": vref, "boost_s": 2.075e-6, "final_v": 0.7},
            "decay_warm_s": 1e-6,
            "follower_slew_normal_v_per_s": 1e8, "follower_slew_boost_v_per_s": 1e8,
            "follower_f3db_normal_hz": 1e9, "follower_f3db_boost_hz": 1e9,
            "follower_offset_normal_v": 0.0, "follower_offset_boost_v": 0.0,
        }
        return roval.Wake(data, "warm")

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

    def test_warm_closing_step_is_seen_from_an_early_ready(self):
        # BOOST falls at 0.675 us (wake_cycles = 12), and a 10 mV closing step comes at 1.075 us
        wake = self.warm(0.010)
        dice, boost_at = (np.array([0.7]), np.array([0.0])), np.array([0.675e-6])
        _, ready_error, settle = wake.response(*dice, boost_at, np.array([1.0e-6]), 4e-6)
        self.assertAlmostEqual(ready_error[0] * 1000, 10, delta=0.1)
        self.assertAlmostEqual(settle[0] * 1e6, 1.075, delta=0.01)
        _, ready_error, _ = wake.response(*dice, boost_at, np.array([1.2e-6]), 4e-6)
        self.assertLess(ready_error[0], 1e-6)

    def test_kind_without_a_trace_fails(self):
        with self.assertRaises(ValueError):
            roval.Wake({"wake_plain": {}}, "hold")


# STATES
# Row kinds with unequal settled currents, boosts, decays and start charges, so that a swapped kind
# or a lost term shows.

def states():
    return {
        "idd_plain_a": 30e-6, "boost_plain_a": 20e-6, "decay_plain_s": 1e-6, "start_plain_c": 10e-12,
        "idd_hold_a": 10e-6, "boost_hold_a": 25e-6, "decay_hold_s": 2e-6, "start_hold_c": 4e-12,
        "idd_warm_a": 29e-6, "boost_warm_a": 22e-6, "decay_warm_s": 1.5e-6, "start_warm_c": 6e-12,
        "idd_cold_a": 31e-6, "boost_cold_a": 21e-6, "decay_cold_s": 1.1e-6, "start_cold_c": 11e-12,
        "start_first_c": 7e-12, "supply_pd_a": 1e-9, "boost_bench_s": 41.5 * 50e-9, **TIMING,
        **{f"excess_{kind}": start_bump(boost) for kind, boost in
           (("plain", 20e-6), ("hold", 25e-6), ("warm", 22e-6), ("cold", 21e-6))},
    }


def start_bump(boost, extra=30e-6, length=0.30125e-6):
    """A boosted row's excess current: the boost with extra on top for the first length of the row.
    The length ends halfway between two points of the trace, so the trace holds exactly its charge."""
    time = np.linspace(0.0, 41.5 * 50e-9, 831)
    return {"time_s": time, "excess_a": boost + np.where(time < length, extra, 0.0)}


def wake_expected(start, boost, decay, active):
    boost_s = 41.5 * 50e-9
    return start + boost * (boost_s + decay * (1 - math.exp(-(active - boost_s) / decay)))


class Sequencer(unittest.TestCase):

    def test_boost_time(self):
        self.assertAlmostEqual(roval.boost_time(40), 41.5 * 50e-9)
        self.assertAlmostEqual(roval.boost_time(0), 1.5 * 50e-9)
        for bad in (64, -1, 2.5):
            with self.subTest(bad), self.assertRaises(ValueError):
                roval.boost_time(bad)

    def test_ready_delay_of_each_kind(self):
        found = states()
        for kind in ("plain", "hold", "warm"):
            with self.subTest(kind):
                self.assertAlmostEqual(roval.ready_delay(found, kind, 40), 49.5 * 50e-9)
                self.assertAlmostEqual(roval.ready_delay(found, kind, 12), 21.5 * 50e-9)
        # a cold row's READY waits for edge 34 until 10 + wake_cycles passes it
        self.assertAlmostEqual(roval.ready_delay(found, "cold", 12), 33.5 * 50e-9)
        self.assertAlmostEqual(roval.ready_delay(found, "cold", 24), 33.5 * 50e-9)
        self.assertAlmostEqual(roval.ready_delay(found, "cold", 30), 39.5 * 50e-9)
        self.assertAlmostEqual(roval.ready_delay(found, "plain", 12, phase=10e-9), 10e-9 + 21 * 50e-9)
        with self.assertRaises(ValueError):
            roval.ready_delay(found, "refresh", 12)
        with self.assertRaises(ValueError):
            roval.ready_delay(found, "cold", 64)

    def test_sample_close(self):
        found = states()
        self.assertAlmostEqual(roval.sample_close(found, "warm"), 41.5 * 50e-9)
        self.assertAlmostEqual(roval.sample_close(found, "cold"), 51.5 * 50e-9)
        self.assertAlmostEqual(roval.sample_close(found, "warm", phase=50e-9), 42 * 50e-9)
        with self.assertRaises(KeyError):
            roval.sample_close(found, "hold")

    def test_hold_rows_end_at_the_age_limit(self):
        close = 41.5 * 50e-9
        self.assertEqual(roval.hold_rows(15, 20e-6, close), 15)
        self.assertEqual(roval.hold_rows(0, 20e-6, close), 0)
        # rows at 20 us are released 1000 us after the refresh, 2.075 us before the hold expires, and 1020 us
        self.assertEqual(roval.hold_rows(63, 20e-6, close), 50)
        self.assertEqual(roval.hold_rows(63, 7e-6, close), 63)
        self.assertEqual(roval.hold_rows(2, 600e-6, close), 1)
        # the age counts from the close, so a later close keeps a row released 1002.5 us after the refresh
        self.assertEqual(roval.hold_rows(5, 200.5e-6, 2.4e-6), 4)
        self.assertEqual(roval.hold_rows(5, 200.5e-6, 2.6e-6), 5)
        for bad in (64, -1, 1.5):
            with self.subTest(bad), self.assertRaises(ValueError):
                roval.hold_rows(bad, 20e-6, close)

    def test_refresh_periods(self):
        found = states()
        self.assertEqual(roval.refresh_periods(found, 15, 20e-6), [("warm", 15)])
        self.assertEqual(roval.refresh_periods(found, 0, 20e-6), [("warm", 0)])
        self.assertEqual(roval.refresh_periods(found, 1, 7e-6), [("warm", 1)])
        # past the age limit the hold has expired by the refresh, which is then cold
        self.assertEqual(roval.refresh_periods(found, 63, 20e-6), [("cold", 50)])
        self.assertEqual(roval.refresh_periods(found, 2, 600e-6), [("cold", 1)])
        self.assertEqual(roval.refresh_periods(found, 0, 1.1e-3), [("cold", 0)])
        # a row 1002.4 us after the refresh finds a warm row's hold expired and a cold row's still valid
        self.assertEqual(roval.refresh_periods(found, 1, 501.2e-6), [("warm", 1), ("cold", 1)])
        self.assertEqual(roval.refresh_periods(found, 1, 501.2e-6, opening="cold"), [("cold", 1), ("warm", 1)])


class SupplyCurrent(unittest.TestCase):

    def test_early_boost_fall_fades_from_the_level_it_had(self):
        found = states()
        # wake_cycles = 2 puts BOOST's fall 0.175 us after release, inside the 0.3 us start
        boost_s, active = 0.175e-6, 8e-6
        fade = 2e-6 * (1 - math.exp(-(active - boost_s) / 2e-6))
        start_inside = 30e-6 * 0.30125e-6
        expected = 4e-12 - start_inside + 55e-6 * boost_s + 55e-6 * fade
        self.assertAlmostEqual(roval.wake_charge(found, "hold", 2, active) / expected, 1, places=9)

    def test_early_and_late_boost_fall_meet(self):
        found = states()
        for kind in ("plain", "hold", "warm", "cold"):
            found[f"excess_{kind}"] = start_bump(found[f"boost_{kind}_a"], extra=0.0)
        # with no start bump, the early fall gives the late formula's charge
        for kind in ("plain", "hold", "warm"):
            late = found[f"start_{kind}_c"] + found[f"boost_{kind}_a"] * (roval.boost_time(30) + found[f"decay_{kind}_s"]
                                                                          * -math.expm1(-(8e-6 - roval.boost_time(30)) / found[f"decay_{kind}_s"]))
            self.assertAlmostEqual(roval.wake_charge(found, kind, 30, 8e-6) / late, 1, places=9)

    def test_early_boost_fall_without_the_trace_fails(self):
        found = states()
        del found["excess_warm"]
        self.assertGreater(roval.wake_charge(found, "warm", 40, 8e-6), 0)
        with self.assertRaises(ValueError):
            roval.wake_charge(found, "warm", 7, 8e-6)

    def test_wake_charge_of_each_kind(self):
        found = states()
        self.assertAlmostEqual(roval.wake_charge(found, "plain", 40, 8e-6) / wake_expected(10e-12, 20e-6, 1e-6, 8e-6), 1, places=12)
        self.assertAlmostEqual(roval.wake_charge(found, "hold", 40, 8e-6) / wake_expected(4e-12, 25e-6, 2e-6, 8e-6), 1, places=12)
        self.assertAlmostEqual(roval.wake_charge(found, "warm", 40, 8e-6) / wake_expected(6e-12, 22e-6, 1.5e-6, 8e-6), 1, places=12)
        self.assertAlmostEqual(roval.wake_charge(found, "cold", 40, 8e-6) / wake_expected(11e-12, 21e-6, 1.1e-6, 8e-6), 1, places=12)
        # a row cut short keeps less of the fade
        self.assertLess(roval.wake_charge(found, "hold", 40, 4e-6), roval.wake_charge(found, "hold", 40, 8e-6))
        with self.assertRaises(ValueError):
            roval.wake_charge(found, "plain", 40, 2e-6)

    def test_row_charge(self):
        found = states()
        expected = 10e-6 * 8e-6 + wake_expected(4e-12, 25e-6, 2e-6, 8e-6) + 1e-9 * 12e-6
        self.assertAlmostEqual(roval.row_charge(found, "hold", 40, 8e-6, 20e-6) / expected, 1, places=12)
        for period in (8e-6, 5e-6):
            with self.subTest(period), self.assertRaises(ValueError):
                roval.row_charge(found, "hold", 40, 8e-6, period)

    def test_mean_current_in_each_mode(self):
        found = states()

        def charge(kind, period=20e-6):
            return roval.row_charge(found, kind, 40, 8e-6, period)

        def ratio(retain, refresh_rows, expected, period=20e-6):
            return roval.mean_current(found, retain, refresh_rows, 40, 8e-6, period) / expected

        self.assertAlmostEqual(ratio(False, 15, charge("plain") / 20e-6), 1, places=12)
        self.assertAlmostEqual(ratio(True, 3, (charge("warm") + 3 * charge("hold")) / 80e-6), 1, places=12)
        # with refresh_rows = 0 every row is a warm refresh row
        self.assertAlmostEqual(ratio(True, 0, charge("warm") / 20e-6), 1, places=12)
        # past the age limit the extra rows go, and the refresh after them is cold
        self.assertAlmostEqual(ratio(True, 63, (charge("cold") + 50 * charge("hold")) / (51 * 20e-6)), 1, places=12)
        # warm and cold periods in turn
        period = 501.2e-6
        both = charge("warm", period) + charge("cold", period) + 2 * charge("hold", period)
        self.assertAlmostEqual(ratio(True, 1, both / (4 * period), period), 1, places=12)

    def test_sequencer_pattern(self):
        # the sequencer bench's period, a warm refresh row at wake_cycles = 7 and one hold row
        found = states()
        expected = (roval.row_charge(found, "warm", 7, 6e-6, 7e-6) + roval.row_charge(found, "hold", 7, 6e-6, 7e-6)) / 14e-6
        self.assertAlmostEqual(roval.mean_current(found, True, *roval.SEQUENCER_PATTERN) / expected, 1, places=12)
        self.assertEqual(roval.SEQUENCER_PATTERN, (1, 7, 6e-6, 7e-6))

    def test_row_that_never_completes_a_sample_fails(self):
        found = states()
        self.assertGreater(roval.mean_current(found, False, 2, 12, 2e-6, 20e-6), 0)
        # the warm window closes on edge 42, 2.1 us after release at the latest
        self.assertGreater(roval.mean_current(found, True, 2, 12, 2.2e-6, 20e-6), 0)
        for active in (2.0e-6, 2.1e-6):
            with self.subTest(active), self.assertRaises(ValueError):
                roval.mean_current(found, True, 2, 12, active, 20e-6)
        # a cold window closes on edge 52, so after a reset or past the age limit 2.2 us is too short
        for refresh_rows, period, after_reset in ((2, 20e-6, True), (63, 20e-6, False)):
            with self.subTest(refresh_rows), self.assertRaises(ValueError):
                roval.mean_current(found, True, refresh_rows, 12, 2.2e-6, period, after_reset=after_reset)
        self.assertGreater(roval.mean_current(found, True, 2, 12, 2.7e-6, 20e-6, after_reset=True), 0)

    def test_first_period_after_reset(self):
        # a cold row from the initial solve, 4 pC less than the states' cold row, and its hold rows
        found = states()
        for refresh_rows, holds, active, period in ((2, 2, 6e-6, 7e-6), (63, 50, 8e-6, 20e-6)):
            with self.subTest(refresh_rows):
                first = roval.mean_current(found, True, refresh_rows, 40, active, period, after_reset=True)
                charge = (roval.row_charge(found, "cold", 40, active, period) - 4e-12
                          + holds * roval.row_charge(found, "hold", 40, active, period))
                self.assertAlmostEqual(first / (charge / ((1 + holds) * period)), 1, places=12)
        self.assertEqual(found["start_cold_c"], 11e-12)

    def test_error_pct(self):
        self.assertAlmostEqual(roval.error_pct(30.6e-6, 30e-6), 2.0)
        self.assertAlmostEqual(roval.error_pct(29.4e-6, 30e-6), 2.0)
        for bad in (0.0, -1e-6, float("nan")):
            with self.subTest(bad), self.assertRaises(ValueError):
                roval.error_pct(30e-6, bad)
        with self.assertRaises(ValueError):
            roval.error_pct(float("nan"), 30e-6)

    def test_frames_check_wake_cycles(self):
        with self.assertRaises(ValueError):
            roval.frames(None, {}, 27.0, 64, 8e-6, 20e-6, 10, 1)


class HoldError(unittest.TestCase):

    def leakage(self, row_a, row_f, down_a, down_f):
        return {"hold_row_a": row_a, "hold_row_f": row_f, "hold_down_a": down_a, "hold_down_f": down_f}

    def test_faster_state_is_taken_with_its_sign(self):
        # -2 fA on 2 pF is -1 mV/ms, 6 fA on 3 pF is +2 mV/ms
        self.assertAlmostEqual(roval.hold_drift(self.leakage(-2e-15, 2e-12, 6e-15, 3e-12)), 2e-3)
        self.assertAlmostEqual(roval.hold_drift(self.leakage(6e-15, 3e-12, -2e-15, 2e-12)), 2e-3)
        self.assertAlmostEqual(roval.hold_drift(self.leakage(-9e-15, 3e-12, 2e-15, 2e-12)), -3e-3)
        self.assertAlmostEqual(roval.hold_drift(self.leakage(2e-15, 2e-12, -9e-15, 3e-12)), -3e-3)

    def test_no_capacitance_fails(self):
        for capacitance in (0.0, -3e-12, float("nan")):
            with self.subTest(capacitance), self.assertRaises(ValueError):
                roval.hold_drift(self.leakage(1e-15, 3e-12, 1e-15, capacitance))
        with self.assertRaises(KeyError):
            roval.hold_drift({"hold_row_a": 1e-15, "hold_row_f": 3e-12})

    def test_error_grows_with_age_through_the_gain(self):
        pgh, vbuf = roval.hold_error(-0.5, -0.8, [0.0, 0.5e-3, 1e-3])
        self.assertEqual(pgh.tolist(), [0.0, -0.25e-3, -0.5e-3])
        self.assertAlmostEqual(vbuf[1], 0.2e-3)
        self.assertAlmostEqual(vbuf[2], 0.4e-3)


def pwl_level(points, time):
    """A PWL source's level at time, from its 'time level' pairs, with {vdd} as 1."""
    fields = points.replace("{vdd}", "1").split()
    times, levels = [float(value) for value in fields[::2]], [float(value) for value in fields[1::2]]
    if times != sorted(times):
        raise AssertionError(f"PWL times out of order: {points}")
    return np.interp(time, times, levels)


class ReleaseFit(unittest.TestCase):
    """Rows of the release bench's schedule with known currents. Each boosted row is boosted for
    its BOOST time and fades after it, and every row takes a start charge in its first 0.2 us and
    a parking charge in the 50 ns after its power-down. A warm row's VREF steps by 3 mV when its
    sample window opens, and CORE and SAMPLE follow the bench's own PWL."""

    SETTLED = {"plain": 28e-6, "hold": 11e-6, "warm": 27.5e-6}
    BOOST = {"plain": 27e-6, "hold": 24e-6, "warm": 25e-6}
    DECAY = {"plain": 1.2e-6, "hold": 1.8e-6, "warm": 1.5e-6}
    START = {"first": 6e-12, "plain_settled": 9e-12, "plain": 9e-12, "hold_settled": 3e-12, "hold": 3e-12,
             "warm_settled": 5e-12, "warm": 5e-12}
    PARK = {"plain": 1.5e-12, "hold": 0.2e-12, "warm": 1.2e-12}
    DOWN_A = 1e-9

    def release(self, decays=True, pins_from=None):
        rows = blocks.release_schedule(TIMING)
        time = np.arange(0.0, rows[-1]["down"] + blocks.FINAL_DOWN_S + 1e-12, 1e-9)
        supply = np.full_like(time, self.DOWN_A)
        vref = np.zeros_like(time)
        for row in rows:
            kind = row["kind"]
            active = (time >= row["release"]) & (time < row["down"])
            supply[active] = self.SETTLED[kind]
            vref[active] = 0.734
            if row["window"]:
                vref[active & (time < row["window"][0])] = 0.731
            boosted = active & (time < row["boost"])
            supply[boosted] += self.BOOST[kind]
            fading = active & (time >= row["boost"]) & (row["boost"] > row["release"])
            supply[fading] += self.BOOST[kind] * (np.exp(-(time[fading] - row["boost"]) / self.DECAY[kind]) if decays else 1)
            supply[active & (time < row["release"] + 0.2e-6)] += self.START[row["name"]] / 0.2e-6
            supply[(time >= row["down"]) & (time < row["down"] + 50e-9)] += self.PARK[kind] / 50e-9
        driven = pins_from or rows
        return {"rows_t": time, "rows_vref": vref, "rows_supply": supply, "rows": rows,
                "rows_core": pwl_level(blocks.pwl(driven, "core"), time),
                "rows_sample": pwl_level(blocks.pwl(driven, "sample"), time)}

    def test_states_are_recovered(self):
        found = roval.release_figures(self.release())
        self.assertAlmostEqual(found["supply_pd_a"] / self.DOWN_A, 1, places=6)
        for kind in ("plain", "hold", "warm"):
            with self.subTest(kind):
                self.assertAlmostEqual(found[f"idd_{kind}_a"] / self.SETTLED[kind], 1, places=6)
                self.assertAlmostEqual(found[f"boost_{kind}_a"] / self.BOOST[kind], 1, places=6)
                self.assertAlmostEqual(found[f"decay_{kind}_s"] / self.DECAY[kind], 1, places=3)
                start = self.START[kind] + self.PARK[kind]
                self.assertAlmostEqual(found[f"start_{kind}_c"] / start, 1, delta=0.01)
        for key in ("idd_{}_a", "boost_{}_a", "decay_{}_s", "start_{}_c"):
            self.assertEqual(found[key.format("cold")], found[key.format("plain")])
        self.assertAlmostEqual(found["start_first_c"] / (self.START["first"] + self.PARK["plain"]), 1, delta=0.01)

    def test_wakes_of_the_first_and_warm_rows(self):
        found = roval.release_figures(self.release())
        for kind in ("plain", "warm"):
            with self.subTest(kind):
                wake = found[f"wake_{kind}"]
                self.assertAlmostEqual(wake["final_v"], 0.734)
                self.assertAlmostEqual(wake["boost_s"], blocks.RELEASE_BOOST_S)
                self.assertAlmostEqual(wake["time_s"][0], 0.0)
                self.assertAlmostEqual(wake["time_s"][-1], blocks.ROW_ACTIVE_S)
        # the warm row's VREF keeps its closing step when SAMPLE rises
        warm = found["wake_warm"]
        self.assertAlmostEqual(float(np.interp(1.0e-6, warm["time_s"], warm["vref_v"])), 0.731)
        self.assertAlmostEqual(float(np.interp(1.2e-6, warm["time_s"], warm["vref_v"])), 0.734)
        self.assertAlmostEqual(float(np.interp(1.0e-6, found["wake_plain"]["time_s"], found["wake_plain"]["vref_v"])), 0.734)

    def test_model_charge_matches_the_waveform(self):
        # the model's wake charge of a row as long as the bench's is the charge that the bench drew
        found = roval.release_figures(self.release())
        for kind in ("plain", "hold", "warm"):
            expected = self.START[kind] + self.PARK[kind] + self.BOOST[kind] * (
                blocks.RELEASE_BOOST_S + self.DECAY[kind] * (1 - math.exp(-(8e-6 - blocks.RELEASE_BOOST_S) / self.DECAY[kind])))
            self.assertAlmostEqual(roval.wake_charge(found, kind, 40, 8e-6) / expected, 1, delta=0.002)

    def test_no_decay_fails(self):
        with self.assertRaises(ValueError):
            roval.release_figures(self.release(decays=False))

    def test_missing_or_swapped_rows_fail(self):
        for name in ("hold_settled", "warm", "warm_settled"):
            with self.subTest(name), self.assertRaises(ValueError):
                data = self.release()
                data["rows"] = [row for row in data["rows"] if row["name"] != name]
                roval.release_figures(data)
        data = self.release()
        for row in data["rows"]:
            if row["name"] == "plain_settled":
                row["boost"] = row["release"] + 1e-6
        with self.assertRaises(ValueError):
            roval.release_figures(data)
        for name, kind in (("plain", "hold"), ("warm", "plain"), ("hold", "warm")):
            with self.subTest(name), self.assertRaises(ValueError):
                data = self.release()
                next(row for row in data["rows"] if row["name"] == name)["kind"] = kind
                roval.release_figures(data)

    def test_pins_of_another_kind_fail(self):
        # the bench drives a hold row, a plain row or a warm row without its sample window where the
        # schedule has a warm row, or a warm row where it has a hold row
        for name, kind in (("warm", "hold"), ("warm", "plain"), ("warm", "warm"), ("hold", "warm")):
            with self.subTest(name=name, kind=kind), self.assertRaises(ValueError):
                driven = blocks.release_schedule(TIMING)
                next(row for row in driven if row["name"] == name).update(kind=kind, window=None)
                roval.release_figures(self.release(pins_from=driven))

    def test_truncated_bench_fails(self):
        data = self.release()
        keep = data["rows_t"] < data["rows"][-1]["down"]
        for key in ("rows_t", "rows_vref", "rows_supply", "rows_core", "rows_sample"):
            data[key] = data[key][keep]
        with self.assertRaises(ValueError):
            roval.release_figures(data)


class MacroNetlist(unittest.TestCase):

    def netlist(self, body):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "cells.spice"
        path.write_text(body)
        return path

    def test_schematic_and_extracted_macro(self):
        schematic = (".subckt roval_core VDD VSS PD PDB OA PG\n.ends\n"
                     ".subckt roval VDD VSS PD BOOST CORE SAMPLE VBUF\n"
                     "xcore VDD VSS cpda cpdb pg pg roval_core\n.ends roval\n")
        extracted = (".subckt roval VDD VSS PD BOOST CORE SAMPLE VBUF\n"
                     "X0 xcore_vcasc pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4\n"
                     "Cw0 BOOST VDD 8.9e-16\n.ends\n"
                     ".subckt roval_core VDD VSS PD PDB OA PG\nxpart a b roval_part\n.ends\n")
        self.assertFalse(blocks.flat_macro(self.netlist(schematic)))
        self.assertTrue(blocks.flat_macro(self.netlist(extracted)))

    def test_netlist_without_the_macro_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.flat_macro(self.netlist(".subckt roval_core VDD VSS PD PDB OA PG\n.ends\n"))

    def test_probes_into_leaves_take_the_flat_names(self):
        text = ".nodeset v(xsolved.xcore.n2)=1.2 v(xsolved.pg)=0.7\nsave v(xcore.va) v(xdut.xfollower.ntail)\n"
        self.assertEqual(blocks.flat_names(text),
                         ".nodeset v(xsolved.xcore_n2)=1.2 v(xsolved.pg)=0.7\nsave v(xcore.va) v(xdut.xfollower_ntail)\n")

    def test_project_includes_are_inlined(self):
        conducting = (blocks.ROOT / "benches" / "conducting.inc").read_text()
        text = "title\n.include $ROOT/benches/conducting.inc\n.include $SIGNOFF_NETLIST\n"
        self.assertEqual(blocks.inline(text), "title\n" + conducting + "\n.include $SIGNOFF_NETLIST\n")
        with self.assertRaises(FileNotFoundError):
            blocks.inline(".include $ROOT/benches/missing.inc\n")


class ReleaseBench(unittest.TestCase):

    def level(self, points, time):
        return float(pwl_level(points, time))

    def test_schedule(self):
        rows = blocks.release_schedule(TIMING)
        self.assertEqual([row["name"] for row in rows], [name for name, *_ in blocks.RELEASE_ROWS])
        for index, row in enumerate(rows):
            self.assertAlmostEqual(row["release"], 1e-6 + 9e-6 * index)
            self.assertAlmostEqual(row["down"], row["release"] + 8e-6)
            self.assertAlmostEqual(row["end"], row["down"] + 1e-6)
            if row["kind"] == "warm":
                self.assertAlmostEqual(row["window"][0] - row["release"], 1.075e-6)
                self.assertAlmostEqual(row["window"][1] - row["release"], 2.075e-6)
            else:
                self.assertIsNone(row["window"])
        for row in rows:
            boosted = dict((name, boosted) for name, _, boosted in blocks.RELEASE_ROWS)[row["name"]]
            self.assertAlmostEqual(row["boost"] - row["release"], 2.075e-6 if boosted else 0.0)
        warm = blocks.release_schedule(dict(TIMING, start_cycles=30, sample_cycles=10))[4]
        self.assertEqual(warm["name"], "warm")
        self.assertAlmostEqual(warm["window"][0] - warm["release"], 1.575e-6)
        self.assertAlmostEqual(warm["window"][1] - warm["release"], 2.075e-6)

    def test_pins_follow_the_rows(self):
        rows = blocks.release_schedule(TIMING)
        pins = {pin: blocks.pwl(rows, pin) for pin in ("pd", "boost", "core", "sample")}
        named = {row["name"]: row for row in rows}
        plain, warm, settled, hold = named["plain"], named["warm"], named["hold_settled"], named["hold"]
        self.assertEqual(self.level(pins["pd"], 0.0), 1)
        self.assertEqual(self.level(pins["pd"], plain["release"] + 5e-9), 0)
        self.assertEqual(self.level(pins["pd"], plain["down"] + 5e-9), 1)
        self.assertEqual(self.level(pins["boost"], plain["release"] + 1e-6), 1)
        self.assertEqual(self.level(pins["boost"], plain["boost"] + 5e-9), 0)
        self.assertEqual(self.level(pins["boost"], settled["release"] + 5e-9), 0)
        self.assertEqual(self.level(pins["boost"], hold["down"] + 5e-9), 1)

        # CORE stays high from the plain rows into the warm rows, whose SAMPLE is high only over the window
        self.assertEqual(self.level(pins["sample"], plain["down"] + 0.4e-6), 1)
        self.assertEqual(self.level(pins["sample"], plain["down"] + 0.6e-6), 0)
        self.assertEqual(self.level(pins["core"], plain["down"] + 0.6e-6), 1)
        for row in (named["warm_settled"], warm):
            self.assertEqual(self.level(pins["core"], row["release"] + 5e-9), 1)
            self.assertEqual(self.level(pins["sample"], row["release"] + 5e-9), 0)
            self.assertEqual(self.level(pins["sample"], row["window"][0] - 5e-9), 0)
            self.assertEqual(self.level(pins["sample"], row["window"][0] + 5e-9), 1)
            self.assertEqual(self.level(pins["sample"], row["window"][1] - 5e-9), 1)
            self.assertEqual(self.level(pins["sample"], row["window"][1] + 5e-9), 0)

        # both low in the hold rows
        self.assertEqual(self.level(pins["core"], warm["down"] + 0.4e-6), 1)
        self.assertEqual(self.level(pins["core"], warm["down"] + 0.6e-6), 0)
        for pin in ("core", "sample"):
            with self.subTest(pin):
                self.assertEqual(self.level(pins[pin], settled["release"] + 1.5e-6), 0)
                self.assertEqual(self.level(pins[pin], hold["down"] + 5e-6), 0)
        with self.assertRaises(blocks.BenchError):
            blocks.pwl(rows, "mode")

    def test_harness_points_at_its_own_build(self):
        text = 'x .model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roval_seq.vvp"]\n'
        self.assertIn('sim_args=["./roval_seq.vvp"]', blocks.harness(text, Path("/run/roval_seq.vvp")))
        for bad in ('sim_args=["roval_seq.vvp"]', text + text):
            with self.subTest(bad), self.assertRaises(blocks.BenchError):
                blocks.harness(bad, Path("/run/roval_seq.vvp"))

    def test_sequencer_is_built_in_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            built = blocks.build_sequencer(folder)
            self.assertEqual(built, Path(folder) / "roval_seq.vvp")
            self.assertGreater(built.stat().st_size, 0)

    def test_garbled_or_missing_rtl_fails(self):
        for text in ("module roval_seq (input logic clk;\nendmodule\n", None):
            with self.subTest(text), tempfile.TemporaryDirectory() as folder:
                source = Path(folder) / "roval_seq.sv"
                if text is not None:
                    source.write_text(text)
                with self.assertRaises(blocks.BenchError):
                    blocks.build_sequencer(folder, source)

    def test_refresh_period_must_be_cold_hold_warm_hold(self):
        def log(levels):
            return "".join(f"core_row{index} = {core}\nsample_row{index} = {sample}\n"
                           for index, (core, sample) in enumerate(levels, 1))

        blocks.check_refresh_period(log([(1.0, 1.0), (2.5e-07, 1e-7), (1.0, 3e-7), (2.5e-07, 1e-7)]))
        bad = {
            "refresh row with the switch closed at release": [(1.0, 1.0), (0, 0), (1.0, 1.0), (0, 0)],
            "first row warm": [(1.0, 0), (0, 0), (1.0, 0), (0, 0)],
            "hold and warm swapped": [(1.0, 1.0), (1.0, 0), (0, 0), (0, 0)],
            "last row refreshes": [(1.0, 1.0), (0, 0), (1.0, 0), (1.0, 0)],
            "CORE halfway": [(1.0, 1.0), (0, 0), (0.5, 0), (0, 0)],
            "a row missing": [(1.0, 1.0), (0, 0), (1.0, 0)],
        }
        for name, levels in bad.items():
            with self.subTest(name), self.assertRaises(blocks.BenchError):
                blocks.check_refresh_period(log(levels))


class SequencerTiming(unittest.TestCase):

    RTL = """module roval_seq (input logic clk);
    localparam logic [6:0] SETTLE_CYCLES = 7'd8;  // READY after BOOST falls
    localparam int START_CYCLES = 20;             // START_CYCLES = 99 in a comment is not read
    localparam int SAMPLE_CYCLES = 20;
    localparam logic [5:0] COLD_CYCLES = 6'd30;
    localparam int unsigned COLD_READY_EDGES = 3_4;
    /* localparam int SAMPLE_CYCLES = 12; */
    localparam int WARM_CLOSE = START_CYCLES + SAMPLE_CYCLES;
endmodule
"""

    def test_localparams_are_read(self):
        self.assertEqual(blocks.sequencer_timing(self.RTL), TIMING)

    def test_missing_repeated_or_derived_value_fails(self):
        texts = {
            "missing": self.RTL.replace("COLD_READY_EDGES", "COLD_READY_LEAST"),
            "renamed": self.RTL.replace("COLD_CYCLES", "COLD_SETTLE_CYCLES"),
            "repeated": self.RTL.replace("endmodule", "localparam int START_CYCLES = 24;\nendmodule"),
            "derived": self.RTL.replace("SAMPLE_CYCLES = 20", "SAMPLE_CYCLES = START_CYCLES"),
            "hexadecimal": self.RTL.replace("6'd30", "6'h1e"),
            "empty": "",
        }
        for name, text in texts.items():
            with self.subTest(name), self.assertRaises(blocks.BenchError):
                blocks.sequencer_timing(text)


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
