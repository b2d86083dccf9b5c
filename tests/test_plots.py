import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "wake.dat"

    def test_wrdata_columns_read_back(self):
        self.path.write_text(
            " 0.0e+00  1.8e+00  0.0e+00  4.4e-09 \n"
            " 1.0e-06  0.0e+00  1.0e-06  7.3e-01 \n"
            "\n"
            " 2.0e-06  0.0e+00  2.0e-06  7.4e-01 \n")
        scale, (pd, vbuf) = plots.read_wrdata(self.path, 2)
        self.assertEqual(scale, [0.0, 1e-6, 2e-6])
        self.assertEqual(pd, [1.8, 0.0, 0.0])
        self.assertEqual(vbuf, [4.4e-9, 0.73, 0.74])

    def test_missing_or_garbled_wrdata_fails(self):
        garbled = {
            "short row": "0 1 0 2\n1 1 1\n",
            "not a number": "0 1 0 2\n1 1 1 x\n",
            "nan": "0 1 0 2\n1 nan 1 2\n",
            "two scales": "0 1 0 2\n1 1 2 2\n",
            "second sweep": "0 1 0 2\n1 1 1 2\n0 1 0 2\n",
            "one row": "0 1 0 2\n",
            "empty": "",
        }
        for name, text in garbled.items():
            with self.subTest(name):
                self.path.write_text(text)
                with self.assertRaises(plots.DataError):
                    plots.read_wrdata(self.path, 2)
        with self.assertRaises(plots.DataError):
            plots.read_wrdata(self.path.with_name("missing.dat"), 2)

    def test_printed_value_is_the_last_one(self):
        log = self.path.with_name("run.log")
        log.write_text("vbuf_end = 7.29e-01\nvbuf_mv = 7.293600e+02\nvbuf_mv_rise = 1\nvbuf_mv = 7.3782910000e+02\n")
        self.assertEqual(plots.read_printed(log, "vbuf_mv"), 737.8291)
        for text in ("vbuf_end = 7.29e-01\n", "vbuf_mv = 7.29e+02\nvbuf_mv = oops\n", ""):
            with self.subTest(text):
                log.write_text(text)
                with self.assertRaises(plots.DataError):
                    plots.read_printed(log, "vbuf_mv")

    def test_missing_sample_fails(self):
        folder = Path(self.folder.name) / "offset"
        for index in (1, 2, 4):
            (folder / f"typ_sample_{index}").mkdir(parents=True)
            (folder / f"typ_sample_{index}" / "run.log").write_text(f"vbuf_mv = {730 + index}\n")
        self.assertEqual(plots.read_samples(folder, 2), [731.0, 732.0])
        with self.assertRaises(plots.DataError):
            plots.read_samples(folder, 3)
        with self.assertRaises(plots.DataError):
            plots.read_samples(folder, 1)

    def test_curve_needs_every_column(self):
        curve = self.path.with_name("curve.csv")
        curve.write_text("temp_c,transistors_mv,model_mv\n0.0,735.3,735.0\n5.0,735.1,734.8\n")
        self.assertEqual(plots.read_curve(curve)["model_mv"], [735.0, 734.8])
        for text in ("temp_c,transistors_mv\n0,735.3\n5,735.1\n", "temp_c,transistors_mv,model_mv\n0,735.3,735.0\n5,735.1\n"):
            with self.subTest(text):
                curve.write_text(text)
                with self.assertRaises(plots.DataError):
                    plots.read_curve(curve)

    def test_refresh_table_needs_every_row(self):
        table = self.path.with_name("idd_refresh.csv")
        rows = "".join(f"{rows},17.9,{17.9 - 0.1 * rows}\n" for rows in range(64))
        table.write_text("refresh_rows,plain_ua,retention_ua\n" + rows)
        columns = plots.read_refresh(table)
        self.assertEqual(columns["refresh_rows"][-1], 63)
        self.assertAlmostEqual(columns["retention_ua"][10], 16.9)
        garbled = {
            "no retention column": "refresh_rows,plain_ua\n" + "".join(f"{rows},17.9\n" for rows in range(64)),
            "a row left out": "refresh_rows,plain_ua,retention_ua\n" + rows.replace("5,17.9,17.4\n", ""),
            "rows out of order": "refresh_rows,plain_ua,retention_ua\n" + rows.replace("0,17.9,17.9\n", "") + "0,17.9,17.9\n",
            "garbled value": "refresh_rows,plain_ua,retention_ua\n" + rows.replace("7,17.9,", "7,x,"),
        }
        for name, text in garbled.items():
            with self.subTest(name):
                table.write_text(text)
                with self.assertRaises(plots.DataError):
                    plots.read_refresh(table)

    def write_wrdata(self, name, rows):
        """An ngspice wrdata file of (time, values) rows, each value beside its own copy of the scale."""
        path = self.path.with_name(name)
        path.write_text("".join(" ".join(f"{time:.4e} {value:.4e}" for value in values) + "\n" for time, values in rows))
        return path

    def retention(self, hold_core=0.0, ready_rises=True):
        """Two rows of retention.dat at 1.8 V: a refresh row from 1 to 3 us and a row from 4 to 6 us
        with CORE at hold_core and READY rising at 4.5 us."""
        rows = []
        for step in range(71):
            time = step * 0.1e-6
            awake = 1e-6 <= time < 3e-6 or 4e-6 <= time < 6e-6
            pd = 0.0 if awake else 1.8
            core = 1.8 if time < 3.5e-6 else hold_core
            ready = 1.8 if (1.5e-6 <= time < 3e-6 or (ready_rises and 4.5e-6 <= time < 6e-6)) else 0.0
            vbuf = 0.734 if awake else 0.0
            supply = -11e-6 if awake else -1e-9
            rows.append((time, (pd, core, core, ready, vbuf, supply)))
        return self.write_wrdata("retention.dat", rows)

    def test_hold_trace(self):
        trace = plots.hold_trace(self.retention())
        self.assertAlmostEqual(trace["release"], 4e-6 - 0.05e-6)
        self.assertAlmostEqual(trace["ready_at"], 4.5e-6 - 0.05e-6)
        self.assertAlmostEqual(trace["time"][0], -0.45e-6)
        self.assertAlmostEqual(trace["time"][-1], 2.45e-6)
        self.assertEqual(max(trace["core"]), 0.0)
        self.assertAlmostEqual(max(trace["supply"]), 11e-6)

    def test_hold_trace_without_a_hold_row_fails(self):
        for path in (self.retention(hold_core=1.8), self.retention(ready_rises=False), self.path.with_name("missing.dat")):
            with self.subTest(path.name), self.assertRaises(plots.DataError):
                plots.hold_trace(path)

    def warm(self, kinds=("cold", "hold", "warm")):
        """Rows of warm.dat at 1.8 V, one of each kind given, 2 us long and 1 us apart from 1 us, with
        READY rising 1 us after each release and SAMPLE high from 1.2 to 1.6 us in a warm row."""
        levels = {"cold": (1.8, 1.8), "hold": (0.0, 0.0), "warm": (1.8, 0.0)}
        rows = []
        for step in range(101):
            time = step * 0.1e-6
            row, since = (step - 10) // 30, (step - 10) % 30  # in steps of 0.1 us
            awake = step >= 10 and row < len(kinds) and since < 20
            core, sample = levels[kinds[min(max(row, 0), len(kinds) - 1)]]
            if awake and kinds[row] == "warm" and 12 <= since < 16:
                sample = 1.8
            ready = 1.8 if awake and since >= 10 else 0.0
            rows.append((time, (0.0 if awake else 1.8, core, sample, ready, 0.734 if awake else 0.0, 0.7, 0.7)))
        return self.write_wrdata("warm.dat", rows)

    def test_warm_traces(self):
        traces = plots.warm_traces(self.warm())
        self.assertEqual(sorted(traces), ["cold", "warm"])
        for trace in traces.values():
            self.assertAlmostEqual(trace["ready_at"], 1e-6)
            self.assertAlmostEqual(trace["time"][0], -0.25e-6)
        self.assertEqual(min(traces["warm"]["core"][3:]), 1.8)
        self.assertEqual(max(traces["warm"]["sample"]), 1.8)
        self.assertEqual(min(traces["cold"]["sample"]), 1.8)

    def test_warm_traces_without_both_kinds_fail(self):
        for kinds in (("cold", "hold", "hold"), ("hold", "warm")):
            with self.subTest(kinds), self.assertRaises(plots.DataError):
                plots.warm_traces(self.warm(kinds))
        with self.assertRaises(plots.DataError):
            plots.warm_traces(self.path.with_name("missing.dat"))

class Measures(unittest.TestCase):

    def test_unity_crossing_in_log_frequency(self):
        frequency, phase = plots.unity_crossing([1e5, 1e6, 1e7], [20.0, 10.0, -10.0], [-90.0, -100.0, -120.0])
        self.assertAlmostEqual(frequency, 10 ** 6.5)
        self.assertAlmostEqual(phase, -110.0)
        self.assertIsNone(plots.unity_crossing([1e5, 1e6], [20.0, 10.0], [-90.0, -100.0]))

    def test_crossings_in_each_direction(self):
        time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.8, 1.8, 0.0, 1.8]
        self.assertEqual(plots.crossings(time, values, 0.9, True), [0.5, 3.5])
        self.assertEqual(plots.crossings(time, values, 0.9, False), [2.5])
        self.assertEqual(plots.crossings(time, values, 2.0, True), [])

    def test_hold_row_is_the_first_with_core_low(self):
        time = [float(value) for value in range(12)]
        pd = [1.8, 0, 0, 1.8, 0, 0, 1.8, 0, 0, 1.8, 0, 0]
        core = [1.8, 1.8, 1.8, 1.8, 0, 0, 1.8, 0, 0, 0, 0, 0]
        self.assertEqual(plots.hold_row(time, pd, core, 0.9), (3.5, 5.5))
        # a row with CORE high at any point is passed over, and the last row never ends
        core[4] = 1.8
        self.assertEqual(plots.hold_row(time, pd, core, 0.9), (6.5, 8.5))
        core[8] = 1.8
        self.assertIsNone(plots.hold_row(time, pd, core, 0.9))

    def test_ready_rise(self):
        self.assertAlmostEqual(plots.first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 0.9), 1.5)
        self.assertIsNone(plots.first_rise([0.0, 1.0], [0.0, 0.0], 0.9))


if __name__ == "__main__":
    unittest.main()
