"""Runs a test deck of tests/cases in ngspice and reads the figures it prints."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent
ROOT = CASES.parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf)$", re.I)
TIMEOUT_S = 60


class Run:
    def __init__(self, deck, output, returncode):
        self.deck = deck
        self.output = output
        self.returncode = returncode
        self.figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line)
            if match and NUMBER.match(match[2]):
                self.figures[match[1]] = float(match[2])

    def __repr__(self):
        return f"ngspice run of {self.deck}, exit {self.returncode}:\n{self.output}"


def run(deck, params=None, lines=None):
    """Run tests/cases/DECK with some .param values and some element lines replaced.

    params sets the value of a .param line that the deck already has, and lines
    replaces the line that starts with an element name. Relative includes are made
    absolute, so the run can take place in a folder of its own, and $ROOT becomes the
    project's root, as signoff writes it into a bench.
    """
    path = CASES / deck
    text = path.read_text()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$")
        if not pattern.search(text):
            raise KeyError(f"{deck} has no .param {name}")
        text = pattern.sub(lambda _: f".param {name}={value}", text, count=1)
    for element, line in (lines or {}).items():
        pattern = re.compile(rf"(?im)^{re.escape(element)}\s.*$")
        if not pattern.search(text):
            raise KeyError(f"{deck} has no element {element}")
        text = pattern.sub(lambda _: line, text, count=1)
    text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)",
                  lambda match: match[1] + str((path.parent / match[2]).resolve()), text)
    text = text.replace("$ROOT", str(ROOT))

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the path")
    with tempfile.TemporaryDirectory(prefix="measure_") as folder:
        (Path(folder) / deck).write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    return Run(deck, done.stdout + done.stderr, done.returncode)


class DeckTest(unittest.TestCase):
    def assertFigure(self, result, name, expected, tolerance):
        """The figure is printed, is a number, and lies within tolerance of expected."""
        self.assertIn(name, result.figures, f"{name} not printed\n{result!r}")
        value = result.figures[name]
        self.assertTrue(math.isfinite(value), f"{name} = {value}\n{result!r}")
        self.assertLessEqual(abs(value - expected), tolerance,
                             f"{name} = {value}, expected {expected} +- {tolerance}\n{result!r}")
        return value

    def assertRefused(self, result, name):
        """The figure is not printed, and the run says why or exits non-zero."""
        self.assertNotIn(name, result.figures, f"{name} printed from a bad input\n{result!r}")
        said = re.search(r"(?im)^\s*(error|offset search failed)\b", result.output)
        self.assertTrue(said or result.returncode != 0, f"{name} missing without an error\n{result!r}")
