# ---------------------------------------------------------------------------
# test_driver_edges.py : leg gate edge section of the driver bench
# ---------------------------------------------------------------------------
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench" / "driver_tb.sp"
START = "* ---- leg gate edges"
STOP = "* ---- edge at the pad"
GATES = [["g0main", "g0ffe1", "g0ffe8"], ["g1main", "g1ffe2", "g1ffe7"],
         ["g2main", "g2ffe3", "g2ffe6"], ["g3main", "g3ffe4", "g3ffe5"]]
VDD = 0.7
INPUT_EDGE = 10e-12
INPUT_LAG = 5e-12
FALL = 2.7e-9
RISE = 3.2e-9


def section():
    text = BENCH.read_text()
    return text[text.index(START):text.index(STOP)]


def ramp(start, width, high, low):
    """Times and levels of one linear edge from high to low."""
    return [(start, high), (start + width, low)]


def gate_source(name, edge):
    """A gate that falls after the data input rises and rises after it falls.

    edge holds the fall start, fall width, rise start and rise width in ps,
    each start counted from the input's 50 % crossing. None holds it high."""
    if edge is None:
        return f"V{name} {name}_gate 0 dc {VDD}"
    fall_at, fall_width, rise_at, rise_width = (x * 1e-12 for x in edge)
    mid = INPUT_LAG + INPUT_EDGE / 2
    points = [(0.0, VDD)]
    points += ramp(FALL + mid + fall_at, fall_width, VDD, 0.0)
    points += ramp(RISE + mid + rise_at, rise_width, 0.0, VDD)
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"V{name} {name}_gate 0 pwl({text})"


def input_source(falls=True):
    points = [(0.0, 0.0), (FALL + INPUT_LAG, 0.0), (FALL + INPUT_LAG + INPUT_EDGE, VDD)]
    if falls:
        points += [(RISE + INPUT_LAG, VDD), (RISE + INPUT_LAG + INPUT_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"Vdm dm 0 pwl({text})"


def run(edges, drop=None, input_falls=True):
    """Run the bench section on synthetic gates and return its figures and log.

    The gates sit at xdrv.xsidep, as driver.sp's side P does in the bench."""
    lines = ["leg gate edge section on synthetic gates", ".subckt gates"]
    for names in GATES:
        for name in names:
            if name != drop:
                lines.append(gate_source(name, edges[name]))
    lines += [".ends gates", ".subckt driver", "XsideP gates", ".ends driver", "Xdrv driver",
              input_source(input_falls),
              ".control", "set num_threads=1", "tran 0.5p 4n",
              f"let vsup = {VDD}", f"let half = {VDD / 2}", section(), ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "edges.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for match in re.finditer(r"^([a-z_][a-z0-9_]*) *= *([-+0-9.eE]+)\s*$", log, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures, log


def base_edges():
    """Every gate 25 ps after its input with a 10 ps ramp (6 ps at 20-80 %)."""
    return {name: (20.0, 10.0, 20.0, 10.0) for names in GATES for name in names}


class GateEdges(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        edges = base_edges()
        edges["g0main"] = (20.0, 10.0, 20.0, 15.0)    # rise 9 ps against fall 6 ps, +50 %
        edges["g0ffe1"] = (21.5, 10.0, 20.0, 15.0)    # fall 1.5 ps late
        edges["g0ffe8"] = (20.0, 10.0, 14.5, 20.0)    # rise 3.0 ps early, 12 ps rise, +100 %
        edges["g1ffe2"] = (24.0, 10.0, 20.0, 10.0)    # fall 4 ps late
        edges["g1ffe7"] = (19.0, 10.0, 20.0, 10.0)    # fall 1 ps early
        edges["g2main"] = (20.0, 10.0, 20.0, 5.0)     # rise 3 ps against fall 6 ps, -50 %
        edges["g2ffe3"] = (20.0, 10.0, 17.5, 10.0)    # rises with its main gate
        edges["g2ffe6"] = (20.0, 10.0, 16.5, 12.0)    # +20 %, rises with its main gate
        edges["g3ffe4"] = (20.0, 10.0, 20.0, 11.0)    # +10 %, rise 0.5 ps late
        edges["g3ffe5"] = (15.0, 20.0, 23.5, 10.0)    # -50 %, rise 3.5 ps late
        cls.figures, cls.log = run(edges)

    def figure(self, name):
        self.assertIn(name, self.figures, self.log[-2000:])
        return self.figures[name]

    def test_edges_of_one_gate(self):
        self.assertAlmostEqual(self.figure("g0main_fall_ps"), 6.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g0main_rise_ps"), 9.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g0ffe8_rise_ps"), 12.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g3ffe5_fall_ps"), 12.0, delta=0.05)

    def test_main_delay_both_directions(self):
        self.assertAlmostEqual(self.figure("g0main_delay_fall_ps"), 25.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g0main_delay_rise_ps"), 27.5, delta=0.05)
        self.assertAlmostEqual(self.figure("g1main_delay_rise_ps"), 25.0, delta=0.05)

    def test_skew_sign_and_direction(self):
        self.assertAlmostEqual(self.figure("g0ffe1_skew_fall_ps"), 1.5, delta=0.05)
        self.assertAlmostEqual(self.figure("g0ffe1_skew_rise_ps"), 0.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g0ffe8_skew_rise_ps"), -3.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g3ffe5_skew_rise_ps"), 3.5, delta=0.05)

    def test_group_skew_takes_the_larger_either_order(self):
        self.assertAlmostEqual(self.figure("g0_skew_ps"), 3.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g1_skew_ps"), 4.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g2_skew_ps"), 0.0, delta=0.05)
        self.assertAlmostEqual(self.figure("g3_skew_ps"), 3.5, delta=0.05)

    def test_group_rise_fall_takes_the_larger_magnitude(self):
        self.assertAlmostEqual(self.figure("g0_rise_fall_pct"), 100.0, delta=1.0)
        self.assertAlmostEqual(self.figure("g1_rise_fall_pct"), 0.0, delta=1.0)
        self.assertAlmostEqual(self.figure("g2_rise_fall_pct"), 50.0, delta=1.0)
        self.assertAlmostEqual(self.figure("g3_rise_fall_pct"), 50.0, delta=1.0)

    def test_no_error_on_good_edges(self):
        self.assertNotRegex(self.log, re.compile(r"^error", re.I | re.M))


class BadGates(unittest.TestCase):

    def assert_withheld(self, figures, log):
        self.assertRegex(log, re.compile(r"^error", re.I | re.M))
        self.assertNotIn("g0_skew_ps", figures)
        self.assertNotIn("g3_rise_fall_pct", figures)

    def test_gate_that_never_rises_fails(self):
        edges = base_edges()
        edges["g2ffe3"] = (20.0, 10.0, 600.0, 10.0)
        self.assert_withheld(*run(edges))

    def test_stuck_gate_fails(self):
        edges = base_edges()
        edges["g1main"] = None
        self.assert_withheld(*run(edges))

    def test_missing_gate_fails(self):
        self.assert_withheld(*run(base_edges(), drop="g3ffe4"))

    def test_input_that_never_falls_fails(self):
        self.assert_withheld(*run(base_edges(), input_falls=False))


if __name__ == "__main__":
    unittest.main()
