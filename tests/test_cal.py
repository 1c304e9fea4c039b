# ---------------------------------------------------------------------------
# test_cal.py : impedance extraction and readers of bench/cal.py
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import threading
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import cal  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7

# ---------------------------------------------------------------------------
# Known networks
# ---------------------------------------------------------------------------
# Each side is a Thevenin source. Its source voltage is off the rail, so the
# large-signal impedance (from the rail) differs from the small-signal one.
R_UP, V_UP     = 47.0, 0.68          # side driving high
R_DOWN, V_DOWN = 53.0, 0.01          # side driving low
PROBE          = 100e-6


def solve(v_top, r_top, v_bottom, r_bottom, probe):
    """Pad voltages with the probe current into the top pad, load between."""
    conductance = np.array([[1 / r_top + 1 / cal.LOAD, -1 / cal.LOAD],
                            [-1 / cal.LOAD, 1 / r_bottom + 1 / cal.LOAD]])
    return np.linalg.solve(conductance, [v_top / r_top + probe, v_bottom / r_bottom])


def sweep(pad_p_high):
    """Three rows of current, vddd, pad p, pad n as the driver deck writes them."""
    rows = []
    for probe in (-PROBE, 0.0, PROBE):
        if pad_p_high:
            padp, padn = solve(V_UP, R_UP, V_DOWN, R_DOWN, probe)
        else:
            padp, padn = solve_low(probe)
        rows.append([probe, VDD, padp, padn])
    return np.array(rows)


def solve_low(probe):
    """Pad p pulled low by the down side, pad n high, probe into pad p."""
    conductance = np.array([[1 / R_DOWN + 1 / cal.LOAD, -1 / cal.LOAD],
                            [-1 / cal.LOAD, 1 / R_UP + 1 / cal.LOAD]])
    return np.linalg.solve(conductance, [V_DOWN / R_DOWN + probe, V_UP / R_UP])


def large_signal():
    padp, padn = solve(V_UP, R_UP, V_DOWN, R_DOWN, 0.0)
    current = (padp - padn) / cal.LOAD
    return (VDD - padp) / current, padn / current


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Impedance extraction
# ---------------------------------------------------------------------------

class ImpedanceTest(unittest.TestCase):

    def test_pad_p_high(self):
        z = cal.driver_impedance(sweep(True))
        z_pu, z_pd = large_signal()
        self.assertEqual(set(z), {("p", "pu"), ("n", "pd")})
        self.assertAlmostEqual(z["p", "pu"][0], z_pu, places=6)
        self.assertAlmostEqual(z["n", "pd"][0], z_pd, places=6)
        self.assertAlmostEqual(z["p", "pu"][1], R_UP, places=6)
        self.assertAlmostEqual(z["n", "pd"][1], R_DOWN, places=6)

    def test_large_and_small_signal_differ(self):
        z = cal.driver_impedance(sweep(True))
        # The up side's source sits 20 mV under the rail, so its large-signal
        # impedance reads high by 20 mV over about 3.5 mA.
        self.assertGreater(z["p", "pu"][0] - z["p", "pu"][1], 4.0)

    def test_pad_p_low(self):
        z = cal.driver_impedance(sweep(False))
        self.assertEqual(set(z), {("p", "pd"), ("n", "pu")})
        z_pu, z_pd = large_signal()
        self.assertAlmostEqual(z["n", "pu"][0], z_pu, places=6)
        self.assertAlmostEqual(z["p", "pd"][0], z_pd, places=6)
        self.assertAlmostEqual(z["p", "pd"][1], R_DOWN, places=6)
        self.assertAlmostEqual(z["n", "pu"][1], R_UP, places=6)

    def test_network_in_ngspice(self):
        deck = f"""cal resistor network
Vvddd vddd 0 {VDD}
Vup up 0 {V_UP}
Vdown down 0 {V_DOWN}
Rup up padp {R_UP}
Rdown down padn {R_DOWN}
Rload padp padn {cal.LOAD}
Iprobe 0 padp 0
.control
set wr_singlescale
dc iprobe {-PROBE} {PROBE} {PROBE}
wrdata dc_high.txt v(vddd) v(padp) v(padn)
.endc
.end
"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "network.sp", deck)
            subprocess.run(["ngspice", "-b", "network.sp"], cwd=folder, capture_output=True,
                           check=True, timeout=60)
            table = cal.measure.read_table(Path(folder) / "dc_high.txt", 4, 3)
        z = cal.driver_impedance(table)
        self.assertAlmostEqual(z["p", "pu"][1], R_UP, places=3)
        self.assertAlmostEqual(z["n", "pd"][1], R_DOWN, places=3)
        self.assertAlmostEqual(z["p", "pu"][0], large_signal()[0], places=3)

    def test_wrong_rows_fail(self):
        with self.assertRaises(MeasureError):
            cal.driver_impedance(sweep(True)[:2])
        with self.assertRaises(MeasureError):
            cal.driver_impedance(sweep(True)[::-1])

    def test_pads_equal_fail(self):
        table = sweep(True)
        table[:, 3] = table[:, 2]
        with self.assertRaises(MeasureError):
            cal.driver_impedance(table)


class DriverDeckTest(unittest.TestCase):

    def nodesets(self, state):
        with tempfile.TemporaryDirectory() as folder:
            header = write(folder, "header.spice", f".param vdd={VDD} res_scale=1 "
                           "cap_scale=1 rref_scale=1\n")
            text = cal.deck_driver({"header": header, "netlist": "n.spice"}, 1101, 0x50, 0x20,
                                   state)
        levels = {}
        for line in text.splitlines():
            if line.startswith(".nodeset"):
                for word in line.split()[1:]:
                    levels[word.split("=")[0][2:-1]] = float(word.split("=")[1])
        return text, levels

    def test_pad_p_high(self):
        text, levels = self.nodesets("high")
        self.assertGreater(levels["padp"], 0.7 * VDD)
        self.assertLess(levels["padn"], 0.3 * VDD)
        self.assertEqual(levels["xdrv.xsidep.xg0main_leg.ps1"], VDD)
        self.assertEqual(levels["xdrv.xsiden.xg0main_leg.ps0"], levels["padn"])
        self.assertNotIn("rshunt", text)

    def test_pad_p_low_swaps_the_sides(self):
        _, levels = self.nodesets("low")
        self.assertLess(levels["padp"], 0.3 * VDD)
        self.assertEqual(levels["xdrv.xsidep.xg0main_leg.ps0"], levels["padp"])
        self.assertEqual(levels["xdrv.xsiden.xg0main_leg.ns1"], levels["padn"])

    def test_driver_from_driver_sp(self):
        text, _ = self.nodesets("high")
        self.assertIn("/spice/driver.sp", text)
        self.assertEqual(len(re.findall(r"^Xdrv dm dmb dp dpb ", text, re.MULTILINE)), 1)
        self.assertIsNone(re.search(r"\bdrv_side\s*$", text, re.MULTILINE))
        shunts = [line for line in text.splitlines() if line.startswith("Rshunt")]
        self.assertTrue(shunts)
        self.assertTrue(all(line.split()[1].startswith("xdrv.xside") for line in shunts))

    def test_every_leg_node_set(self):
        _, levels = self.nodesets("high")
        legs = [words[0].lower() for words in cal.measure.instances("sst_leg")]
        for side in ("xsidep", "xsiden"):
            for leg in legs:
                for node in ["leg"] + [f"{kind}{slot}" for kind in ("ps", "ns", "slot")
                                       for slot in range(4)]:
                    self.assertIn(f"xdrv.{side}.{leg}.{node}", levels)


# ---------------------------------------------------------------------------
# Search output
# ---------------------------------------------------------------------------

def search_table(pcode, ncode, done=True, fail=False, rows=4):
    """Rows of time, done, fail, cmp_in, cmp_ref, cmp_clk, pcodeb0..6, ncode0..6, sel."""
    table = []
    for row in range(rows):
        last = row == rows - 1
        values = [row * 1e-9, VDD if done and last else 0.0, VDD if fail else 0.0,
                  0.52, 0.525, 0.0]
        values += [0.0 if pcode >> bit & 1 else VDD for bit in range(7)]
        values += [VDD if ncode >> bit & 1 else 0.0 for bit in range(7)]
        values.append(VDD)
        table.append(values)
    return "\n".join(" ".join(f"{value:.9e}" for value in values) for values in table) + "\n"


class SearchTest(unittest.TestCase):

    def test_codes_read(self):
        result = cal.read_search(CASES / "cal_search_pass.txt", VDD)
        self.assertEqual((result["cal_fail"], result["pcode"], result["ncode"]), (0, 34, 39))

    def test_failed_search_read(self):
        result = cal.read_search(CASES / "cal_search_fail.txt", VDD)
        self.assertEqual((result["cal_fail"], result["pcode"], result["ncode"]), (1, 37, 40))

    def test_bit_order(self):
        with tempfile.TemporaryDirectory() as folder:
            result = cal.read_search(write(folder, "s.txt", search_table(1, 64)), VDD)
        self.assertEqual((result["pcode"], result["ncode"]), (1, 64))

    def test_not_done_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                cal.read_search(write(folder, "s.txt", search_table(34, 39, done=False)), VDD)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            cal.read_search(CASES / "cal_search_garbled.txt", VDD)

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            cal.read_search(CASES / "no_such_search.txt", VDD)

    def test_bit_at_mid_rail_fails(self):
        with self.assertRaises(MeasureError):
            cal.bits_to_code([0.0, VDD / 2, 0, 0, 0, 0, 0], VDD, False)


class LogTest(unittest.TestCase):

    def check(self, text, cosim=True):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                write(folder, "run.log", text)
            cal.check_run(folder, "run", cosim)

    def test_good_log(self):
        self.check((CASES / "cal_search_good.log").read_text())

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            self.check(None)

    def test_load_failure_fails(self):
        with self.assertRaises(MeasureError):
            self.check((CASES / "cal_search_load.log").read_text())

    def test_unfinished_log_fails(self):
        with self.assertRaises(MeasureError):
            self.check((CASES / "cal_search_good.log").read_text().splitlines()[0] + "\n")

    def test_small_reversal_passes(self):
        text = (CASES / "cal_search_good.log").read_text()
        text = text.replace("Initial Transient Solution\n", "Initial Transient Solution\n"
                            " Reference value :  2.8e-08Error: time reversal "
                            "(3.7272e-08->3.726365e-08) in Icarus Shim VPI!\n")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "run.log", text)
            count, largest = cal.check_run(folder, "run", True)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(largest, 8.35e-12, delta=1e-15)

    def test_large_reversal_fails(self):
        text = (CASES / "cal_search_good.log").read_text()
        text += "Error: time reversal (3.7402e-08->3.726388819e-08) in Icarus Shim VPI!\n"
        with self.assertRaises(MeasureError):
            self.check(text)

    def test_other_error_beside_reversal_fails(self):
        text = (CASES / "cal_search_good.log").read_text()
        text += ("Error: time reversal (3.7272e-08->3.726365e-08) in Icarus Shim VPI!\n"
                 "Error: no such vector v(a_cal_done)\n")
        with self.assertRaises(MeasureError):
            self.check(text)

    def test_stop_on_done_passes(self):
        text = (CASES / "cal_search_good.log").read_text().replace(
            "No. of Data Rows", "doAnalyses: Too many iterations without convergence\n\n"
            "tran simulation interrupted\nNo. of Data Rows")
        self.check(text)

    def test_second_interruption_fails(self):
        text = (CASES / "cal_search_good.log").read_text().replace(
            "No. of Data Rows", "tran simulation interrupted\ntran simulation interrupted\n"
            "No. of Data Rows")
        with self.assertRaises(MeasureError):
            self.check(text)

    def test_iteration_message_alone_fails(self):
        text = (CASES / "cal_search_good.log").read_text().replace(
            "No. of Data Rows", "doAnalyses: Too many iterations without convergence\n"
            "tran simulation aborted\nNo. of Data Rows")
        with self.assertRaises(MeasureError):
            self.check(text)

    def test_timestep_fails(self):
        with self.assertRaises(MeasureError):
            self.check("doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\n"
                       "Note: Simulation executed from .control section\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def result(seed, values, fail=0, pcode=34, ncode=39, margin=1e-4, loop=1):
    z = {side: (value, value + 2.0) for side, value in zip(cal.SIDES, values)}
    found = {"seed": seed, "cal_fail": fail, "pcode": pcode, "ncode": ncode, "z": z,
             "margin": margin, "loop": loop, "form": (pcode, ncode)}
    if loop:
        found.update({"settle": 1e-9, "drift": 1e-5, "reversals": (2, 5e-12), "gear": False})
    return found


SWEEP = {"rep_pcode": 40, "rep_ncode": 45, "monotonic": 1, "step_ratio": 1.2, "step_local": 1.1}


def figures(lines):
    found = {}
    for line in lines:
        name, _, rest = line.partition(" = ")
        found.setdefault(name, []).append(float(rest.split()[0]))
    return found


class ReportTest(unittest.TestCase):

    def test_every_seed_and_side_printed(self):
        lines = cal.report([result(1, [49, 50, 51, 52]), result(2, [48, 50, 50, 53], fail=1)],
                           (1, 2), SWEEP)
        found = figures(lines)
        self.assertEqual(len(found["z_ohm"]), 8)
        self.assertEqual(len(found["z_small_ohm"]), 8)
        self.assertEqual(found["samples"], [2.0])
        self.assertEqual(found["z_min_ohm"], [48.0])
        self.assertEqual(found["z_max_ohm"], [53.0])
        self.assertEqual(found["cal_fail_count"], [1.0])

    def test_worst_in_both_orders(self):
        first = figures(cal.report([result(1, [44, 50, 50, 50]), result(2, [50, 50, 50, 56])],
                                   (1, 2), SWEEP))
        second = figures(cal.report([result(1, [50, 50, 50, 56]), result(2, [44, 50, 50, 50])],
                                    (1, 2), SWEEP))
        for found in (first, second):
            self.assertEqual(found["z_min_ohm"], [44.0])
            self.assertEqual(found["z_max_ohm"], [56.0])

    def test_looped_seeds_only(self):
        found = figures(cal.report([result(1, [50] * 4, margin=3e-5, loop=0),
                                    result(2, [50] * 4, margin=1e-5, loop=1)], (1, 2), SWEEP))
        self.assertEqual(found["closed_loop"], [0.0, 1.0])
        self.assertEqual(found["closed_loops"], [1.0])
        self.assertEqual(found["form_pcode"], [34.0])
        self.assertEqual(found["margin_min_mv"], [0.01])
        found = figures(cal.report([result(2, [50] * 4, margin=1e-5, loop=1),
                                    result(1, [50] * 4, margin=3e-5, loop=0)], (1, 2), SWEEP))
        self.assertEqual(found["margin_min_mv"], [0.01])

    def test_no_closed_loop_fails(self):
        with self.assertRaises(MeasureError):
            cal.report([result(1, [50] * 4, loop=0)], (1,), SWEEP)

    def test_silent_seed_fails(self):
        with self.assertRaises(MeasureError):
            cal.report([result(1, [49, 50, 51, 52])], (1, 2), SWEEP)

    def test_missing_side_fails(self):
        partial = result(1, [49, 50, 51, 52])
        del partial["z"][("n", "pd")]
        with self.assertRaises(MeasureError):
            cal.report([partial], (1,), SWEEP)

    def test_known_code_margin(self):
        found = figures(cal.report([result(1, [50] * 4, pcode=120), result(2, [50] * 4,
                                                                             ncode=9)],
                                   (1, 2), SWEEP))
        self.assertEqual(found["rep_code_margin"], [7.0])
        self.assertEqual(found["cal_fail_count"], [0.0])

    def test_failed_seed_fails_the_margin_in_both_orders(self):
        good = [result(1, [50] * 4, pcode=60), result(3, [50] * 4, ncode=70)]
        bad = result(2, [50] * 4, fail=1, pcode=52, ncode=46)
        for order in (good[:1] + [bad] + good[1:], [bad] + good, good + [bad]):
            found = figures(cal.report(order, (1, 2, 3), SWEEP))
            self.assertEqual(found["rep_code_margin"], [cal.FAILED_MARGIN])
            self.assertEqual(found["cal_fail_count"], [1.0])
        self.assertLess(cal.FAILED_MARGIN, 0)

    def test_every_failed_seed_counted(self):
        found = figures(cal.report([result(1, [50] * 4, fail=1), result(2, [50] * 4, fail=1)],
                                   (1, 2), SWEEP))
        self.assertEqual(found["cal_fail_count"], [2.0])
        self.assertEqual(found["rep_code_margin"], [cal.FAILED_MARGIN])

    def test_garbled_or_missing_fail_flag_fails(self):
        for value in (2, -1, None, "0"):
            with self.assertRaises(MeasureError):
                cal.report([result(1, [50] * 4, fail=value)], (1,), SWEEP)
        missing = result(1, [50] * 4)
        del missing["cal_fail"]
        with self.assertRaises(MeasureError):
            cal.report([missing], (1,), SWEEP)

    def test_code_margin_both_ends(self):
        self.assertEqual(cal.code_margin([10, 120]), 7)
        self.assertEqual(cal.code_margin([120, 10]), 7)
        self.assertEqual(cal.code_margin([0, 64]), 0)
        with self.assertRaises(MeasureError):
            cal.code_margin([])

    def test_code_margin_with_failures(self):
        self.assertEqual(cal.code_margin([64, 64], failed=1), cal.FAILED_MARGIN)
        self.assertEqual(cal.code_margin([], failed=3), cal.FAILED_MARGIN)
        self.assertEqual(cal.code_margin([64, 3], failed=0), 3)

    def test_code_margin_garbled_fails(self):
        for codes, failed in (([128], 0), ([-1], 0), ([12.5], 0), ([None], 0), (["12"], 0),
                              ([True], 0), ([64], -1), ([64], 1.0), ([64], None)):
            with self.assertRaises(MeasureError, msg=f"{codes} {failed}"):
                cal.code_margin(codes, failed)


class SweepTest(unittest.TestCase):

    def sweeps(self):
        code = np.arange(cal.CODES)
        replica = {"rep_pu": 0.4 + 1e-3 * code, "rep_pd": 0.5 - 1e-3 * code}
        driver = {"z_pu": 1 / (0.01 + 1e-4 * code), "z_pd": 1 / (0.012 + 1e-4 * code)}
        return replica, driver

    def test_linear_sweep(self):
        monotonic, ratio, local = cal.sweep_figures(*self.sweeps())
        self.assertEqual(monotonic, 1)
        self.assertAlmostEqual(ratio, 1.0, places=6)
        self.assertAlmostEqual(local, 1.0, places=6)

    def test_compression_is_not_a_local_step(self):
        replica, driver = self.sweeps()
        code = np.arange(cal.CODES)
        driver["z_pu"] = 200.0 + 1 / (0.01 + 1e-4 * code)
        _, ratio, local = cal.sweep_figures(replica, driver)
        self.assertGreater(ratio, 1.5)
        self.assertLess(local, 1.1)

    def test_double_step(self):
        replica, driver = self.sweeps()
        conductance = 1 / driver["z_pd"]
        conductance[64:] += 1e-4
        driver["z_pd"] = 1 / conductance
        _, ratio, local = cal.sweep_figures(replica, driver)
        self.assertAlmostEqual(ratio, 2 * 127 / 128, places=6)
        self.assertGreater(local, 1.8)

    def test_reversal_caught(self):
        replica, driver = self.sweeps()
        replica["rep_pd"][70] = replica["rep_pd"][68]
        self.assertEqual(cal.sweep_figures(replica, driver)[0], 0)


class SettleTest(unittest.TestCase):

    def test_exponential(self):
        time = np.arange(0, 20e-9, 10e-12)
        tau, step = 0.5e-9, 5e-3
        code_change, clock_rise = 2e-9, 10e-9
        wave = np.zeros((len(time), cal.WAVE_COLUMNS))
        wave[:, 0] = time
        wave[:, 4] = 0.5
        after = np.clip(time - code_change, 0, None)
        wave[:, 3] = 0.5 + step * np.exp(-after / tau) * (time >= code_change)
        wave[:, 5] = VDD * (time >= clock_rise)
        wave[:, 6] = VDD * (time >= code_change)
        expected = tau * np.log(step / cal.SETTLE_BAND)
        self.assertAlmostEqual(cal.settle_time(wave, VDD), expected, delta=20e-12)

    def test_drift_of_a_slow_node(self):
        time = np.arange(0, 20e-9, 10e-12)
        tau, step, clock_rise = 3e-9, 20e-3, 10e-9
        wave = np.zeros((len(time), cal.WAVE_COLUMNS))
        wave[:, 0] = time
        wave[:, 3] = step * np.exp(-time / tau)
        wave[:, 5] = VDD * (time >= clock_rise)
        end = clock_rise - cal.SETTLE_GUARD
        drift = step * (np.exp(-(end - cal.DRIFT_WINDOW) / tau) - np.exp(-end / tau))
        self.assertAlmostEqual(cal.settle_drift(wave), drift, delta=0.01 * drift)
        wave[:, 3] = -wave[:, 3]
        self.assertAlmostEqual(cal.settle_drift(wave), drift, delta=0.01 * drift)

    def test_no_clock_fails(self):
        wave = np.zeros((10, cal.WAVE_COLUMNS))
        wave[:, 0] = np.arange(10) * 1e-9
        with self.assertRaises(MeasureError):
            cal.settle_time(wave, VDD)


class PackageTest(unittest.TestCase):

    def test_constants(self):
        text = "localparam int SETTLE_CYCLES           = 8;\n"
        self.assertEqual(cal.package_constant("SETTLE_CYCLES", text), 8)
        with self.assertRaises(MeasureError):
            cal.package_constant("POWER_WAIT_CYCLES", text)

    def test_stop_covers_both_sides(self):
        self.assertGreater(cal.search_stop(), 2 * 11 * 40 * cal.CLOCK_PERIOD)

    def test_codes(self):
        text = "localparam logic [6:0] DEFAULT_NCODE = 7'd40;      // 50 ohm at tt\n"
        self.assertEqual(cal.package_code("DEFAULT_NCODE", text), 40)
        with self.assertRaises(MeasureError):
            cal.package_code("DEFAULT_PCODE", text)


# ---------------------------------------------------------------------------
# Per-seed form
# ---------------------------------------------------------------------------
SS_VDD = 0.665


def ramp_margins(trip_code, slope=1e-4):
    """Margins that rise with the code and change sign between trip_code and
    the code above it."""
    return (np.arange(cal.CODES) - trip_code - 0.5) * slope


class TripTest(unittest.TestCase):

    def test_known_trip(self):
        centre, trip = cal.read_trip((CASES / "cal_trip_good.log").read_text(), SS_VDD,
                                     wide=True)
        self.assertAlmostEqual(centre, 1.13387e-05, delta=1e-10)
        self.assertAlmostEqual(trip, (0.000753508 + 0.000773039) / 2, delta=1e-10)

    def test_known_narrow_trip(self):
        centre, trip = cal.read_trip((CASES / "cal_trip_narrow.log").read_text(), SS_VDD)
        self.assertAlmostEqual(centre, 1.13387e-05, delta=1e-10)
        self.assertAlmostEqual(trip, (0.000754182 + 0.000772932) / 2, delta=1e-10)
        self.assertLess(0.000772932 - 0.000754182, 1.01 * 2 * cal.TRIP_SPAN / 2 ** cal.TRIP_STEPS)

    def test_wide_log_read_as_narrow_fails(self):
        with self.assertRaises(MeasureError):
            cal.read_trip((CASES / "cal_trip_good.log").read_text(), SS_VDD)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            cal.read_trip((CASES / "cal_trip_garbled.log").read_text(), SS_VDD, wide=True)

    def test_short_log_fails(self):
        lines = (CASES / "cal_trip_good.log").read_text().splitlines()
        with self.assertRaises(MeasureError):
            cal.read_trip("\n".join(lines[:-1]) + "\n", SS_VDD, wide=True)
        with self.assertRaises(MeasureError):
            cal.read_trip("\n".join(lines[1:]) + "\n", SS_VDD, wide=True)

    def test_undecided_fails(self):
        text = (CASES / "cal_trip_good.log").read_text().replace(
            "decision 0.000773039 0.664999 1.48371E-07", "decision 0.000773039 0.4 0.3")
        with self.assertRaises(MeasureError):
            cal.read_trip(text, SS_VDD, wide=True)

    def test_reversed_decision_fails(self):
        text = (CASES / "cal_trip_good.log").read_text().replace(
            "decision 0.00501131 0.664998 -1.42468E-07 0.664963 1.63518E-06",
            "decision 0.00501131 1E-05 0.66498 1.58211E-06 0.664961")
        with self.assertRaisesRegex(MeasureError, "low at 5.0113 mV"):
            cal.read_trip(text, SS_VDD, wide=True)

    def test_undecided_logs_fail(self):
        for name, value in (("cal_trip_undecided_low.log", "0.7535 mV"),
                            ("cal_trip_undecided_high.log", "0.7730 mV")):
            text = (CASES / name).read_text()
            with self.assertRaisesRegex(MeasureError, f"undecided at {value}"):
                cal.read_trip(text, SS_VDD, wide=True)
            with self.assertRaisesRegex(MeasureError, "undecided"):
                cal.trip_pinned(text, SS_VDD)

    def test_strongarm_must_agree_with_the_latch(self):
        self.assertTrue(cal.decided_high(0.7, 0.0, 0.7, 0.0, VDD))
        self.assertFalse(cal.decided_high(0.0, 0.7, 0.0, 0.7, VDD))
        for outputs in ((0.7, 0.0, 0.0, 0.0), (0.0, 0.7, 0.0, 0.0), (0.7, 0.0, 0.0, 0.7),
                        (0.0, 0.7, 0.7, 0.0), (0.35, 0.35, 0.7, 0.0)):
            self.assertIsNone(cal.decided_high(*outputs, VDD))

    def test_pinned_either_way(self):
        good = (CASES / "cal_trip_good.log").read_text()
        self.assertFalse(cal.trip_pinned(good, SS_VDD))
        lines = good.splitlines()
        high = [line for line in lines if not line.startswith("decision")
                or float(line.split()[2]) > SS_VDD / 2]
        low = [line for line in lines if not line.startswith("decision")
               or float(line.split()[2]) < SS_VDD / 2]
        for kept in (high, low):
            text = "\n".join(kept) + "\n"
            self.assertTrue(cal.trip_pinned(text, SS_VDD))
            with self.assertRaises(MeasureError):
                cal.read_trip(text, SS_VDD, wide=True)

    def test_centre_must_match_the_sweep(self):
        cal.check_centre(1.0e-5, -1.0e-5 + 0.5 * cal.LEVEL_AGREE, "seed")
        with self.assertRaises(MeasureError):
            cal.check_centre(1.0e-5, -1.0e-5 + 2 * cal.LEVEL_AGREE, "seed")
        with self.assertRaises(MeasureError):
            cal.check_centre(1.0e-5, 1.0e-5, "seed")


class TripStopRunner:
    """Every trip run stops on a time step too small after two probes."""

    def __init__(self, folder, stop=True):
        self.folder, self.stop, self.names = Path(folder), stop, []

    def run(self, name, text):
        self.names.append(name)
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        log = "centre 1e-05\nprobe 0.0012\ndecision 0.0012 0.7 0 0.7 0\nprobe -0.0004\n"
        if self.stop:
            log += "doAnalyses: TRAN:  Timestep too small; time = 4.1e-10\n"
        (place / f"{name}.log").write_text(log)
        raise MeasureError(f"{name}: ngspice reports 'something'")


class TripStopTest(unittest.TestCase):

    PATHS = {"header": "header.spice", "netlist": "netlist.spice"}

    def test_stop_names_seed_runs_and_probe(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = TripStopRunner(folder)
            with self.assertRaisesRegex(MeasureError, "seed 1987 pd: time step too small in "
                                        "trip_1987_pd at -0.4000 mV and trip_1987_pd_wide "
                                        "at -0.4000 mV"):
                cal.run_trip(runner, self.PATHS, VDD, 1987, "pd", 90, 40)
            self.assertEqual(runner.names, ["trip_1987_pd", "trip_1987_pd_wide"])

    def test_other_failure_passes_through(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "trip_5_pu_wide: ngspice reports"):
                cal.run_trip(TripStopRunner(folder, stop=False), self.PATHS, VDD, 5, "pu", 90, 40)

    def test_stop_reader(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "trip.log"
            log.write_text("probe 0.001\nprobe 2e-05\nTimestep too small\n")
            self.assertAlmostEqual(cal.trip_stop(log), 2e-05)
            log.write_text("probe 0.001\ndecision 0.001 0.7 0 0.7 0\n")
            self.assertIsNone(cal.trip_stop(log))
            log.write_text("Timestep too small\n")
            with self.assertRaises(MeasureError):
                cal.trip_stop(log)
            self.assertIsNone(cal.trip_stop(Path(folder) / "missing.log"))

    def test_trip_deck_echoes_probe_and_strongarm(self):
        lines = [line.strip() for line in
                 cal.deck_trip(self.PATHS, 5, "pu", 90, 40).splitlines()]
        probe = lines.index("echo probe $&mid")
        self.assertLess(probe, next(index for index, line in enumerate(lines)
                                    if line.startswith("tran ")))
        self.assertIn("let spend = v(xcmp.sp)[last]", lines)
        self.assertIn("echo decision $&mid $&qend $&qbend $&spend $&snend", lines)


def decision_table(levels, vdd=VDD, period=4e-9, high=2e-9, step=10e-12):
    """time, cmp_clk, sp, sn, q and qb of a closed loop. Each entry of levels
    is (sp, sn, q, qb) while the clock is high; sp and sn fall back to 0 when
    it falls, and q and qb hold."""
    time = np.arange(0, period * len(levels) + period, step)
    rows = np.zeros((len(time), 6))
    rows[:, 0] = time
    q, qb = 0.0, vdd
    for index, row in enumerate(rows):
        cycle, phase = divmod(time[index], period)
        cycle = int(cycle)
        clock = cycle < len(levels) and 0.5e-9 <= phase < 0.5e-9 + high
        if clock:
            sp, sn, q, qb = levels[cycle]
        else:
            sp, sn = 0.0, 0.0
        row[1:] = (vdd if clock else 0.0, sp, sn, q, qb)
    return rows


class LoopDecisionTest(unittest.TestCase):

    H = (VDD, 0.0, VDD, 0.0)
    L = (0.0, VDD, 0.0, VDD)

    def test_known_decisions(self):
        table = decision_table([self.H, self.L, self.L, self.H])
        self.assertEqual(cal.loop_decisions(table, VDD), [1, 0, 0, 1])

    def test_undecided_low_looking_fails(self):
        table = decision_table([self.H, self.L, (0.0, 0.0, 0.0, VDD), self.H])
        with self.assertRaisesRegex(MeasureError, "decision 3 undecided"):
            cal.loop_decisions(table, VDD)

    def test_undecided_high_looking_fails(self):
        table = decision_table([self.H, (0.0, 0.0, VDD, 0.0), self.L])
        with self.assertRaisesRegex(MeasureError, "decision 2 undecided"):
            cal.loop_decisions(table, VDD)

    def test_no_clock_fails(self):
        table = decision_table([])
        with self.assertRaisesRegex(MeasureError, "no comparator decision"):
            cal.loop_decisions(table, VDD)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                cal.measure.read_table(Path(folder) / "decisions.txt", cal.DECISION_COLUMNS)
            path = write(folder, "decisions.txt", "0 0 0 0 0 0.7\n1e-9 0.7 0.7 0 x 0\n")
            with self.assertRaises(MeasureError):
                cal.measure.read_table(path, cal.DECISION_COLUMNS)

    def test_search_deck_writes_the_decisions(self):
        text = cal.deck_search({"header": "h", "netlist": "n"}, 5, VDD, 1e-6)
        self.assertIn("wrdata decisions.txt v(cmp_clk) v(xcmp.sp) v(xcmp.sn) v(q) v(qb)", text)


class DecideTest(unittest.TestCase):

    def test_known_log(self):
        found = cal.read_decide((CASES / "cal_decide_good.log").read_text())
        self.assertEqual((found["pcode"], found["ncode"], found["cal_fail"]), (111, 87, 0))
        self.assertEqual(len(found["decisions"]), 22)
        self.assertAlmostEqual(cal.least_margin(found["decisions"]), 115e-6, delta=1e-12)

    def test_cut_log_fails(self):
        with self.assertRaises(MeasureError):
            cal.read_decide((CASES / "cal_decide_cut.log").read_text())

    def test_q_against_margin_fails(self):
        text = (CASES / "cal_decide_good.log").read_text().replace(
            "decision 0 112 40 333 1", "decision 0 112 40 333 0")
        with self.assertRaises(MeasureError):
            cal.read_decide(text)

    def test_error_line_fails(self):
        text = (CASES / "cal_decide_good.log").read_text() + "ERROR: cannot open m.txt\n"
        with self.assertRaises(MeasureError):
            cal.read_decide(text)

    def test_margins_in_microvolts(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "margins.txt"
            cal.write_margins(path, np.full(cal.CODES, 1e-3), np.full(cal.CODES, -2e-6))
            values = [int(line) for line in path.read_text().split()]
        self.assertEqual(values, [1000] * cal.CODES + [-2] * cal.CODES)

    def test_short_or_infinite_margins_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "margins.txt"
            with self.assertRaises(MeasureError):
                cal.write_margins(path, np.zeros(cal.CODES - 1), np.zeros(cal.CODES))
            with self.assertRaises(MeasureError):
                cal.write_margins(path, np.full(cal.CODES, np.nan), np.zeros(cal.CODES))

    def test_balance_code(self):
        self.assertEqual(cal.balance_code(ramp_margins(80)), 80)
        self.assertEqual(cal.balance_code(-ramp_margins(80, 2e-4) + 1e-5), 81)

    def test_zcal_on_a_known_table(self):
        # PU: q high from pcode 81 up, so the search ends on 80. PD: the
        # replica node falls as ncode rises, q high up to ncode 42, so the
        # search ends on the lowest code that reads low, 43.
        with tempfile.TemporaryDirectory() as folder:
            logic = cal.build_logic(folder, cal.DECIDE_RTL, "cal_decide.vvp")
            runner = FakeRunner(folder)
            found = cal.run_decide(runner, logic, "decide", ramp_margins(80),
                                   -ramp_margins(42))
            self.assertEqual((found["pcode"], found["ncode"], found["cal_fail"]), (80, 43, 0))
            self.assertIn("decide", runner.cpu)
            found = cal.run_decide(runner, logic, "half", ramp_margins(40),
                                   -ramp_margins(42))
            self.assertEqual(found["pcode"], 40)

    def test_zcal_without_a_flip_fails_the_calibration(self):
        with tempfile.TemporaryDirectory() as folder:
            logic = cal.build_logic(folder, cal.DECIDE_RTL, "cal_decide.vvp")
            found = cal.run_decide(FakeRunner(folder), logic, "decide",
                                   np.full(cal.CODES, -1e-3), -ramp_margins(42))
            self.assertEqual(found["cal_fail"], 1)
            self.assertFalse([d for d in found["decisions"] if d[0] == 1])

    def test_short_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            logic = cal.build_logic(folder, cal.DECIDE_RTL, "cal_decide.vvp")
            (Path(folder) / "margins.txt").write_text("12\n")
            done = subprocess.run(["vvp", "-n", str(logic), "+margins=margins.txt"],
                                  cwd=folder, capture_output=True, text=True)
            self.assertIn("ERROR", done.stdout)
            with self.assertRaises(MeasureError):
                cal.read_decide(done.stdout)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            logic = cal.build_logic(folder, cal.DECIDE_RTL, "cal_decide.vvp")
            done = subprocess.run(["vvp", "-n", str(logic), "+margins=none.txt"],
                                  cwd=folder, capture_output=True, text=True)
            with self.assertRaises(MeasureError):
                cal.read_decide(done.stdout)


class TripRunner:
    """Writes canned trip logs: narrow ones from narrow, wide ones from wide."""

    def __init__(self, folder, narrow, wide):
        self.folder = Path(folder)
        self.logs = {False: narrow, True: wide}
        self.names = []

    def run(self, name, text):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        body = self.logs[name.endswith("_wide")]
        finished = "Note: Simulation executed from .control section\n"
        (place / f"{name}.log").write_text(body + finished)
        self.names.append(name)
        return place


class TripRunTest(unittest.TestCase):

    PATHS = {"header": "header.spice", "netlist": "netlist.spice"}

    def run_trip(self, narrow, wide):
        with tempfile.TemporaryDirectory() as folder:
            runner = TripRunner(folder, narrow, wide)
            found = cal.run_trip(runner, self.PATHS, SS_VDD, 5, "pu", 100, 40)
        return found, runner.names

    def test_narrow_taken(self):
        narrow = (CASES / "cal_trip_narrow.log").read_text()
        (_, trip), names = self.run_trip(narrow, "")
        self.assertEqual(names, ["trip_5_pu"])
        self.assertAlmostEqual(trip, (0.000754182 + 0.000772932) / 2, delta=1e-10)

    def test_pinned_narrow_runs_wide(self):
        lines = (CASES / "cal_trip_narrow.log").read_text().splitlines()
        pinned = "\n".join(line for line in lines if not line.startswith("decision")
                           or float(line.split()[2]) < SS_VDD / 2) + "\n"
        wide = (CASES / "cal_trip_good.log").read_text()
        (_, trip), names = self.run_trip(pinned, wide)
        self.assertEqual(names, ["trip_5_pu", "trip_5_pu_wide"])
        self.assertAlmostEqual(trip, (0.000753508 + 0.000773039) / 2, delta=1e-10)

    def test_garbled_wide_fails(self):
        with self.assertRaises(MeasureError):
            self.run_trip("centre 0\n", (CASES / "cal_trip_garbled.log").read_text())


class LevelRunner:
    """Fails the first sweep, then writes a sweep from the top code down."""

    def __init__(self, folder, rows=cal.CODES):
        self.folder = Path(folder)
        self.rows = rows
        self.names = []

    def run(self, name, text):
        self.names.append(name)
        if len(self.names) == 1:
            raise MeasureError(f"{name}: ngspice exited 1")
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        codes = np.arange(cal.CODES)[::-1][:self.rows] + 0.5
        table = np.column_stack([codes, 0.3 + 1e-3 * codes, np.full(len(codes), 0.35)])
        np.savetxt(place / "levels.txt", table)
        (place / f"{name}.log").write_text("Note: Simulation executed from .control section\n")
        return place


class LevelRunTest(unittest.TestCase):

    PATHS = {"header": "header.spice", "netlist": "netlist.spice"}

    def test_reverse_sweep_after_a_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = LevelRunner(folder)
            diff = cal.run_levels(runner, self.PATHS, VDD, 5, "pu")
        self.assertEqual(runner.names, ["levels_5_pu", "levels_5_pu_reverse"])
        expected = 0.3 + 1e-3 * (np.arange(cal.CODES) + 0.5) - 0.35
        self.assertTrue(np.allclose(diff, expected, atol=1e-12))

    def test_short_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                cal.run_levels(LevelRunner(folder, rows=100), self.PATHS, VDD, 5, "pu")

    def test_reverse_and_klu_decks(self):
        deck = cal.deck_levels(self.PATHS, 5, "pu", reverse=True, klu=True)
        self.assertIn("dc vcode 127.5 0.5 -1", deck)
        self.assertIn(".option reltol=1e-4 vntol=1e-7 klu", deck)
        self.assertIn("dc vcode 0.5 127.5 1", cal.deck_levels(self.PATHS, 5, "pu"))


class FakeRunner:

    def __init__(self, folder):
        self.folder = Path(folder)
        self.slots = threading.BoundedSemaphore(1)
        self.cpu = {}


def table(seed, margin, pcode=110, ncode=88, fail=0):
    return {"seed": seed, "margin": margin, "pcode": pcode, "ncode": ncode, "cal_fail": fail,
            "decisions": []}


class LoopTest(unittest.TestCase):

    def test_least_clear_margin_and_every_close_seed(self):
        tables = {1: table(1, 2.0 * cal.GUARD), 2: table(2, 1.2 * cal.GUARD),
                  3: table(3, 1.5 * cal.GUARD), 4: table(4, 0.5 * cal.GUARD)}
        self.assertEqual(cal.loop_seeds(tables), {2, 4})
        reverse = dict(reversed(list(tables.items())))
        self.assertEqual(cal.loop_seeds(reverse), {2, 4})

    def test_every_seed_close(self):
        tables = {1: table(1, 0.0), 2: table(2, 0.1 * cal.GUARD)}
        self.assertEqual(cal.loop_seeds(tables), {1, 2})

    def test_no_seed_fails(self):
        with self.assertRaises(MeasureError):
            cal.loop_seeds({})

    def test_guard_covers_history_and_drift(self):
        self.assertGreaterEqual(cal.GUARD, 0.078e-3 + 0.135e-3)

    def seed(self, found, margin):
        original = cal.run_search, cal.run_driver, cal.settle_time, cal.settle_drift
        cal.run_search = lambda *args: dict(found, wave=None, reversals=(0, 0.0), gear=False)
        cal.run_driver = lambda *args: {}
        cal.settle_time = lambda wave, vdd: 1e-9
        cal.settle_drift = lambda wave: 1e-5
        try:
            return cal.run_seed(None, None, VDD, 7, None, table(7, margin), True)
        finally:
            cal.run_search, cal.run_driver, cal.settle_time, cal.settle_drift = original

    def test_equal_codes_pass(self):
        found = self.seed({"pcode": 110, "ncode": 88, "cal_fail": 0}, 1.2 * cal.GUARD)
        self.assertEqual((found["pcode"], found["ncode"], found["loop"]), (110, 88, 1))

    def test_unequal_codes_fail_in_both_orders(self):
        for codes in ((111, 88), (110, 87), (109, 88), (110, 89)):
            with self.assertRaises(MeasureError):
                self.seed({"pcode": codes[0], "ncode": codes[1], "cal_fail": 0}, 1.2 * cal.GUARD)

    def test_close_seed_takes_the_closed_loop(self):
        found = self.seed({"pcode": 111, "ncode": 88, "cal_fail": 0}, 0.5 * cal.GUARD)
        self.assertEqual(found["pcode"], 111)


class DeckTest(unittest.TestCase):

    PATHS = {"header": "header.spice", "netlist": "netlist.spice"}

    def finfet_order(self, text):
        return [line.split()[0] for line in text.splitlines()
                if line.startswith("X") and line.split()[0] in
                ("Xrep", "Xcmp", "Xccbuf", "Xselb", "Xlq", "Xlqb")]

    def test_same_draw_order_as_the_closed_loop(self):
        search = self.finfet_order(cal.deck_search(self.PATHS, 5, VDD, 1e-6))
        self.assertEqual(search, ["Xrep", "Xcmp", "Xccbuf", "Xselb", "Xlq", "Xlqb"])
        for text in (cal.deck_levels(self.PATHS, 5, "pu"),
                     cal.deck_levels(self.PATHS, 5, "pd", 100),
                     cal.deck_trip(self.PATHS, 5, "pd", 100, 80)):
            self.assertEqual(self.finfet_order(text), search)
            self.assertIn(".option seed=5", text.splitlines()[1])

    def test_narrow_trip_centred_on_the_preamp(self):
        narrow = cal.deck_trip(self.PATHS, 5, "pu", 100, 40)
        wide = cal.deck_trip(self.PATHS, 5, "pu", 100, 40, wide=True)
        self.assertIn("meas dc balance when v(xcmp.s2p)=v(xcmp.s2n)", narrow)
        self.assertNotIn("meas dc", wide)
        self.assertIn(f"repeat {cal.TRIP_STEPS}", narrow)
        self.assertIn(f"repeat {cal.WIDE_STEPS}", wide)

    def test_trip_source_in_front_of_the_comparator(self):
        text = cal.deck_trip(self.PATHS, 5, "pu", 100, 40)
        self.assertIn("+ sel selb cal_active rref rep_in cmp_ref vdd 0 replica", text)
        self.assertIn("Vtrip cmp_in rep_in 0", text)
        self.assertIn("Xcmp cmp_in cmp_ref cmp_clk cal_active q qb vdd 0 sa_comp", text)

    def test_levels_hold_the_other_side(self):
        pu = cal.deck_levels(self.PATHS, 5, "pu")
        self.assertIn("Vsel a_sel 0 0", pu)
        self.assertIn("Va_ncode3 a_ncode3 0 {vdd}", pu)        # 40 = 0b0101000
        pd = cal.deck_levels(self.PATHS, 5, "pd", 100)
        self.assertIn("Vsel a_sel 0 {vdd}", pd)
        self.assertIn("Va_pcodeb2 a_pcodeb2 0 0", pd)          # 100 = 0b1100100, active low


if __name__ == "__main__":
    unittest.main()
