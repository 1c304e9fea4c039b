# ---------------------------------------------------------------------------
# test_rtl.py : lint, synthesis and simulation of the logic
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
# Each run of the tests builds in a fresh temporary folder, left behind for its logs.
RUN = Path(tempfile.mkdtemp(prefix="gert_test_rtl_"))
sys.path.insert(0, str(ROOT / "bench"))
import logic_reset  # noqa: E402
import prbs         # noqa: E402

TOP = "gert_logic"
PRBS_BITS = 2000

# gert_pkg causes, seq states and counts the checks below rely on
CAUSE = {"none": 0, "decision_timeout": 1, "no_flip": 2, "wrong_flip": 3, "unsteady": 4,
         "cal_timeout": 5}
STATE_CAL_PU, STATE_CAL_PD = 1, 2
DEFAULT_PCODE, DEFAULT_NCODE = 52, 46


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def tool(name):
    """Path of a tool; a missing one fails the test, it never skips it."""
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not installed")
    return path


def execute(command, folder, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    tool(command[0])
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)


def lint(files, top, folder):
    """Verilator -Wall warnings and errors; empty when clean."""
    result = execute(["verilator", "--lint-only", "-Wall", "--top-module", top]
                     + [str(path) for path in files], folder)
    text = result.stdout + result.stderr
    (folder / "lint.log").write_text(text)
    problems = [line for line in text.splitlines() if line.startswith(("%Warning", "%Error"))]
    if result.returncode != 0 and not problems:
        problems.append(f"verilator exited {result.returncode}")
    return problems


# ABC reports every combinational network it is handed, whatever the design.
YOSYS_BENIGN = (
    re.compile(r"^Build succeeded: 0 errors, 0 warnings$"),
    re.compile(r"^ABC: Warning: The network is combinational"),
)
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*"


def synthesize(files, top, folder):
    """Yosys warnings, errors and latches after a generic synthesis; empty when clean."""
    script = (f"read_slang {' '.join(str(path) for path in files)}; synth -top {top}; "
              f"check -assert; select -assert-none {LATCH_CELLS}; stat")
    result = execute(["yosys", "-p", script], folder)
    text = result.stdout + result.stderr
    (folder / "yosys.log").write_text(text)
    problems = [line for line in text.splitlines()
                if re.search(r"warning|error", line, re.IGNORECASE)
                and not line.startswith("-- Running command")
                and not any(pattern.search(line) for pattern in YOSYS_BENIGN)]
    if re.search(r"^\s+\d+\s+\$_?(dlatch|adlatch|DLATCH|SR_)", text, re.MULTILINE):
        problems.append("latch in the netlist")
    if result.returncode != 0 and not problems:
        problems.append(f"yosys exited {result.returncode}")
    return problems


def icarus(files, folder, name, plusargs=(), compile_first=True):
    """Compile with Icarus (once) and run; returns the simulation's output."""
    image = folder / f"{name}.vvp"
    if compile_first:
        result = execute(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in files],
                         folder)
        if result.returncode != 0:
            raise AssertionError(f"iverilog failed:\n{result.stderr}")
    result = execute(["vvp", "-n", str(image)] + list(plusargs), folder)
    if result.returncode != 0:
        raise AssertionError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def figures(text):
    """name = integer lines of a testbench."""
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def tree_copy(folder):
    """A copy of rtl/ to plant a fault in."""
    copy = Path(folder) / "rtl"
    shutil.copytree(RTL, copy)
    return copy


def apply_patch(folder, patch):
    """Applies a patch of the tree (paths a/rtl/...) to the copy under folder."""
    result = execute(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(patch)],
                     Path(folder))
    if result.returncode != 0:
        raise AssertionError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")


def plant(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise AssertionError(f"planted edit does not match {path.name} once: {old!r}")
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------------------
# Lint and synthesis
# ---------------------------------------------------------------------------

class Lint(unittest.TestCase):

    def test_logic_is_clean(self):
        problems = lint(logic_reset.sources(), TOP, RUN / "lint")
        self.assertEqual(problems, [], "\n".join(problems))

    def test_warning_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "unused.sv"
            source.write_text("module unused(input logic a, input logic b, output logic y);\n"
                              "  assign y = a;\nendmodule\n")
            problems = lint([source], "unused", Path(folder))
        self.assertTrue(any("UNUSED" in line for line in problems), problems)


class Synthesis(unittest.TestCase):

    def test_logic_synthesises_without_latch(self):
        problems = synthesize(logic_reset.sources(), TOP, RUN / "synth")
        self.assertEqual(problems, [], "\n".join(problems))

    def test_latch_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "latch.sv"
            source.write_text("module latch(input logic en, input logic d, output logic q);\n"
                              "  always @* if (en) q = d;\nendmodule\n")
            problems = synthesize([source], "latch", Path(folder))
        self.assertTrue(any("latch" in line.lower() for line in problems), problems)


# ---------------------------------------------------------------------------
# PRBS through the serialiser
# ---------------------------------------------------------------------------

def serial_bits(byte_values):
    """d8 bytes, one a clk2 cycle, back to serial order (stream j is bit j)."""
    byte_values = np.asarray(byte_values, dtype=np.uint16)
    streams = np.array([(byte_values >> j) & 1 for j in range(prbs.STREAMS)], dtype=np.uint8)
    return prbs.join_streams(streams)


def first_match(bits, reference, limit=64):
    """Byte offset at which reference starts in bits, or None."""
    for offset in range(limit):
        window = bits[8 * offset:8 * offset + len(reference)]
        if len(window) == len(reference) and np.array_equal(window, reference):
            return offset
    return None


class Matcher(unittest.TestCase):

    def bytes_of(self, bits):
        words = bits.reshape(-1, 8)
        return [int(sum(int(bit) << j for j, bit in enumerate(word))) for word in words]

    def test_known_offset(self):
        reference = prbs.prbs7(256)
        sent = np.concatenate([np.zeros(24, dtype=np.uint8), reference])
        self.assertEqual(first_match(serial_bits(self.bytes_of(sent)), reference), 3)

    def test_swapped_halves_and_flipped_bit_fail(self):
        reference = prbs.prbs31(256)
        byte_values = self.bytes_of(np.concatenate([np.zeros(16, dtype=np.uint8), reference]))
        swapped = [byte_values[i ^ 1] for i in range(len(byte_values))]
        self.assertIsNone(first_match(serial_bits(swapped), reference))
        flipped = list(byte_values)
        flipped[10] ^= 0x08
        self.assertIsNone(first_match(serial_bits(flipped), reference))

    def test_msb_first_fails(self):
        reference = prbs.prbs7(256)
        byte_values = self.bytes_of(reference)
        reversed_bits = [int(f"{value:08b}"[::-1], 2) for value in byte_values]
        self.assertIsNone(first_match(serial_bits(reversed_bits), reference))


class Prbs(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        folder = RUN / "prbs"
        shutil.rmtree(folder / "obj", ignore_errors=True)
        build = execute(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "prbs_tb",
                         "-Mdir", str(folder / "obj")]
                        + [str(path) for path in logic_reset.sources()]
                        + [str(RTL / "tb" / "prbs_tb.sv")], folder)
        (folder / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise AssertionError(f"verilator build failed, see {folder}/build.log")
        run = execute([str(folder / "obj" / "Vprbs_tb")], folder)
        if run.returncode != 0:
            raise AssertionError(f"prbs_tb failed:\n{run.stdout}{run.stderr}")
        cls.log = run.stdout

    def received(self, name):
        values = [int(value, 16) for value in re.findall(rf"^{name} ([0-9a-f]{{2}})$", self.log,
                                                        re.MULTILINE)]
        self.assertGreaterEqual(len(values), PRBS_BITS // 8 + 16, f"too few {name} bytes")
        return serial_bits(values)

    def test_prbs7_first_bits(self):
        offset = first_match(self.received("prbs7"), prbs.prbs7(PRBS_BITS))
        self.assertIsNotNone(offset, "the first 2000 PRBS7 bits are not on d8")

    def test_prbs31_first_bits(self):
        offset = first_match(self.received("prbs31"), prbs.prbs31(PRBS_BITS))
        self.assertIsNotNone(offset, "the first 2000 PRBS31 bits are not on d8")


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

class Reset(unittest.TestCase):

    def test_no_unknown_and_words_in_order(self):
        result = logic_reset.reset_test(RUN / "reset")
        self.assertEqual(result, {"unknown_outputs": 0, "word_order_errors": 0})

    def test_planted_unknown_is_counted(self):
        # override_pcode without its reset reads back as 7 unknown bits in each
        # of the two divider phases
        with tempfile.TemporaryDirectory() as folder:
            rtl = tree_copy(folder)
            plant(rtl / "regs.sv", "      override_pcode <= DEFAULT_PCODE;\n", "")
            result = logic_reset.reset_test(Path(folder) / "run", rtl)
        self.assertEqual(result["unknown_outputs"], 14)

    def test_swapped_halves_are_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            rtl = tree_copy(folder)
            plant(rtl / "ser16to8.sv", "d8    <= word[7:0];", "d8    <= word[15:8];")
            plant(rtl / "ser16to8.sv", "upper <= word[15:8];", "upper <= word[7:0];")
            result = logic_reset.reset_test(Path(folder) / "run", rtl)
        self.assertEqual(result["unknown_outputs"], 0)
        self.assertGreater(result["word_order_errors"], 1000)

    def test_garbled_output_fails(self):
        with self.assertRaises(RuntimeError):
            logic_reset.parse("unknown_outputs = 0\n")
        with self.assertRaises(RuntimeError):
            logic_reset.parse("unknown_outputs = 0\nunknown_outputs = 1\nword_order_errors = 0\n")
        self.assertEqual(logic_reset.parse("unknown_outputs = 3\nword_order_errors = 0\n"),
                         {"unknown_outputs": 3, "word_order_errors": 0})

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaises(RuntimeError):
                    logic_reset.reset_test(Path(folder) / "run")

    def test_runner_exit_code(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()) as message:
                self.assertNotEqual(logic_reset.main([folder, "--rtl", folder]), 0)
        self.assertIn("reset_tb.sv is missing", message.getvalue())


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

class Calibration(unittest.TestCase):

    folder = RUN / "cal"

    @classmethod
    def setUpClass(cls):
        icarus(logic_reset.sources() + [RTL / "tb" / "cal_tb.sv"], cls.folder, "cal_tb",
               ("+pu=50", "+pd=60"))

    def calibrate(self, *plusargs):
        result = figures(icarus([], self.folder, "cal_tb", plusargs, compile_first=False))
        self.assertEqual(result.get("cal_done"), 1, f"calibration did not end: {plusargs}")
        return result

    def assert_pass(self, result, pcode, ncode):
        self.assertEqual(result["cal_fail"], 0)
        self.assertEqual((result["pcode"], result["ncode"]), (pcode, ncode))
        self.assertEqual(result["group_active"], 15)

    def assert_fail(self, result, state, cause):
        self.assertEqual(result["cal_fail"], 1)
        self.assertEqual((result["fail_state"], result["cause"]), (state, CAUSE[cause]))
        self.assertEqual((result["pcode"], result["ncode"]), (DEFAULT_PCODE, DEFAULT_NCODE))
        self.assertEqual(result["group_active"], 15)

    def test_ties_toward_high_pull_up_and_low_pull_down_impedance(self):
        # targets between pcode 50 and 51 and between ncode 59 and 60
        self.assert_pass(self.calibrate("+pu=50", "+pd=60"), 50, 60)
        self.assert_pass(self.calibrate("+pu=100", "+pd=21"), 100, 21)

    def test_targets_at_the_ends_of_the_range(self):
        self.assert_pass(self.calibrate("+pu=0", "+pd=127"), 0, 127)
        self.assert_pass(self.calibrate("+pu=126", "+pd=1"), 126, 1)

    def test_target_beyond_the_range_is_flagged(self):
        self.assert_fail(self.calibrate("+pu=127"), STATE_CAL_PU, "no_flip")
        self.assert_fail(self.calibrate("+pu=-1"), STATE_CAL_PU, "no_flip")
        self.assert_fail(self.calibrate("+pd=128"), STATE_CAL_PD, "no_flip")
        self.assert_fail(self.calibrate("+pd=0"), STATE_CAL_PD, "no_flip")

    def test_alternating_comparator_is_flagged(self):
        self.assert_fail(self.calibrate("+fault=alternate"), STATE_CAL_PU, "unsteady")

    def test_undecided_comparator_times_out(self):
        self.assert_fail(self.calibrate("+fault=equal"), STATE_CAL_PU, "decision_timeout")

    def test_wrong_way_flip_is_flagged(self):
        self.assert_fail(self.calibrate("+fault=late_invert"), STATE_CAL_PU, "wrong_flip")

    def test_hung_search_times_out(self):
        self.assert_fail(self.calibrate("+fault=hang"), STATE_CAL_PU, "cal_timeout")

    def test_noise_at_the_final_code_is_not_flagged(self):
        for seed in range(1, 9):
            result = self.calibrate("+fault=noise", f"+seed={seed}")
            self.assertEqual(result["cal_fail"], 0, f"seed {seed}")
            self.assertLessEqual(abs(result["pcode"] - 50), 1, f"seed {seed}")
            self.assertLessEqual(abs(result["ncode"] - 60), 1, f"seed {seed}")

    def test_unknown_case_fails(self):
        with self.assertRaises(AssertionError):
            self.calibrate("+fault=nofault")


# ---------------------------------------------------------------------------
# Registers and sequencing
# ---------------------------------------------------------------------------

class Registers(unittest.TestCase):

    def run_bench(self, rtl, folder):
        sources = logic_reset.sources(rtl) + [rtl / "tb" / "regs_tb.sv"]
        return figures(icarus(sources, folder, "regs_tb"))

    def test_register_bench_passes(self):
        result = self.run_bench(RTL, RUN / "regs")
        self.assertGreaterEqual(result.get("checks", 0), 100)
        self.assertEqual(result.get("failures"), 0)

    def test_codes_changed_while_driving_are_caught(self):
        # the DR32 slip, from the patch file that `make logic_slip` runs through
        # the logic bench
        with tempfile.TemporaryDirectory() as folder:
            rtl = tree_copy(folder)
            apply_patch(folder, ROOT / "tests" / "cases" / "dr32_codes_follow_registers.patch")
            self.assertNotIn("else if (driver_idle)", (rtl / "regs.sv").read_text())
            result = self.run_bench(rtl, Path(folder) / "run")
        self.assertGreater(result.get("failures", 0), 0)

    def test_groups_released_at_once_are_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            rtl = tree_copy(folder)
            plant(rtl / "seq.sv", "group_active <= {group_active[2:0], 1'b1};",
                  "group_active <= 4'b1111;")
            result = self.run_bench(rtl, Path(folder) / "run")
        self.assertGreater(result.get("failures", 0), 0)


if __name__ == "__main__":
    unittest.main()
