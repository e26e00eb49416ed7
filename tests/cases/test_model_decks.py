"""Bench decks as the model bench runs them under a corner"""
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import spice  # noqa: E402


class Prepare(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="model_decks_"))
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "kit_cells.spice").write_text("* kit buffers\n")

    def test_core_gain(self):
        run = spice.prepare("benches/core_gain.sp", "core", self.folder, Path("/corner/header.spice"),
                            Path("/corner/cells.spice"), {"rsens": 3000}, "model/core_rref.control")
        lines = (run / "run.sp").read_text().splitlines()
        self.assertTrue(lines[0].startswith("Sevlume core alone"))
        self.assertEqual(lines[1:3], [".include /corner/header.spice", ".include /corner/cells.spice"])
        self.assertFalse(any("sevlume_core.spice" in line for line in lines))

        # the sensor is set after the deck's own default, the added control block last
        self.assertLess(lines.index(".param rsens=1000"), lines.index(".param rsens=3000"))
        self.assertLess(lines.index(".param rsens=3000"), lines.index("print rref_ohm"))
        self.assertEqual(lines[-1], ".end")
        self.assertEqual(sum(line.strip().lower() == ".end" for line in lines), 1)
        self.assertIn("set num_threads=1", (run / ".spiceinit").read_text())

    def test_top_by_absolute_path_and_bench_includes_written_in(self):
        # signoff writes the benches' own includes into the deck, with $ROOT set, and so do we
        run = spice.prepare("benches/noise.sp", "noise", self.folder, Path("/h"), Path("/n"))
        text = (run / "run.sp").read_text()
        includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
        self.assertIn(str(spice.ROOT / "ip/sevlume_top.spice"), includes)
        self.assertFalse(any("benches" in include for include in includes))
        pins = (spice.ROOT / "benches/top_pins.sp").read_text().splitlines()
        self.assertIn(next(line for line in pins if line.strip() and not line.startswith("*")), text)

    def test_nested_bench_include_with_root(self):
        run = spice.prepare("benches/calib.sp", "calib", self.folder, Path("/h"), Path("/n"))
        text = (run / "run.sp").read_text()
        self.assertIn(f"shell {spice.ROOT}/build/venv/bin/python {spice.ROOT}/benches/measure/device_excess.py",
                      text)

    def test_root_in_calib(self):
        run = spice.prepare("benches/calib.sp", "calib", self.folder, Path("/h"), Path("/n"))
        text = (run / "run.sp").read_text()
        self.assertNotIn("$ROOT", text)
        self.assertIn(str(spice.ROOT / "build/rtl/sevlume_cal.vvp"), text)

    def test_not_under_signoff(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(spice.SimulationError):
                spice.corner()

    def test_missing_header(self):
        environment = {"SIGNOFF_HEADER": str(self.folder / "none.spice"),
                       "SIGNOFF_NETLIST": str(self.folder / "kit_cells.spice"), "SIGNOFF_DIR": str(self.folder)}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaises(spice.SimulationError):
                spice.corner()


class Simulate(unittest.TestCase):

    def test_error_line_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="model_decks_"))
        self.addCleanup(shutil.rmtree, folder)
        run = folder / "bad"
        run.mkdir()
        (run / "run.sp").write_text("bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                    "echo error: no figure\n.endc\n.end\n")
        with self.assertRaises(spice.SimulationError):
            spice.simulate(run)


if __name__ == "__main__":
    unittest.main()
