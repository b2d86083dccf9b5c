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


class Measures(unittest.TestCase):

    def test_unity_crossing_in_log_frequency(self):
        frequency, phase = plots.unity_crossing([1e5, 1e6, 1e7], [20.0, 10.0, -10.0], [-90.0, -100.0, -120.0])
        self.assertAlmostEqual(frequency, 10 ** 6.5)
        self.assertAlmostEqual(phase, -110.0)
        self.assertIsNone(plots.unity_crossing([1e5, 1e6], [20.0, 10.0], [-90.0, -100.0]))

    def test_ready_rise(self):
        self.assertAlmostEqual(plots.first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 0.9), 1.5)
        self.assertIsNone(plots.first_rise([0.0, 1.0], [0.0, 0.0], 0.9))


if __name__ == "__main__":
    unittest.main()
