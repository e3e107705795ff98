import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import agreement  # noqa: E402
import characterise  # noqa: E402
import decks  # noqa: E402
import linearity  # noqa: E402


def parameter_file(folder, lsb_27=0.01, tc1=0.0, tc2=0.0, offsets=None, range_high=0, temp=27.0, delay_ns=0.0):
    lines = [f"temp {temp}", "startup_ns 1000", f"lsb_27_range{range_high} {lsb_27}"]
    lines.append(f"input_delay_ns_range{range_high} {delay_ns}")
    lines += [f"tc1_range{range_high} {tc1}", f"tc2_range{range_high} {tc2}"]
    for k, value in (offsets or {}).items():
        lines.append(f"offset_range{range_high}_t{k:02d} {value}  # comment")
    path = Path(folder) / "test.params"
    path.write_text("# test parameters\n" + "\n".join(lines) + "\n")
    return path


class Fit(unittest.TestCase):
    def test_known_quadratic(self):
        points = [(t, 0.02 * (1 + 3e-5 * (t - 27) - 2e-7 * (t - 27) ** 2)) for t in range(-40, 126, 5)]
        lsb_27, a, b, residual = characterise.fit_lsb(points)
        self.assertAlmostEqual(lsb_27, 0.02, places=12)
        self.assertAlmostEqual(a, 3e-5, places=12)
        self.assertAlmostEqual(b, -2e-7, places=13)
        self.assertLess(residual, 1e-12)

    def test_jump_shows_in_residual(self):
        points = [(t, 0.01 * (2.0 if t == 60 else 1.0)) for t in range(-40, 126, 10)]
        self.assertGreater(characterise.fit_lsb(points)[3], characterise.FIT_LIMIT)

    def test_two_temperatures_refused(self):
        with self.assertRaises(ValueError):
            characterise.fit_lsb([(27, 0.01), (27, 0.01), (125, 0.011)])

    def test_lsb_at(self):
        self.assertAlmostEqual(characterise.lsb_at(0.01, 1e-3, 1e-5, 127), 0.01 * (1 + 0.1 + 0.1))

    def test_tap_errors(self):
        taps = [0.9 + (k - 8.5) * 0.01 for k in range(1, 16)]
        taps[2] += 0.5e-3
        errors = characterise.tap_errors(taps, 0.9, 0.01)
        self.assertAlmostEqual(errors[3], 0.5e-3, places=12)
        self.assertAlmostEqual(errors[4], 0.0, places=12)

    def test_interpolation(self):
        points = {0.8: 1e-4, 0.9: 3e-4, 1.0: -1e-4}
        self.assertAlmostEqual(characterise.interpolate(points, 0.85), 2e-4)
        self.assertAlmostEqual(characterise.interpolate(points, 0.95), 1e-4)
        self.assertAlmostEqual(characterise.interpolate(points, 0.7), 1e-4)
        self.assertAlmostEqual(characterise.interpolate(points, 1.1), -1e-4)


class Decks(unittest.TestCase):
    def corner(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
        (folder / "cells.spice").write_text(".subckt ravik_comparator inp inn clk nb q vdd vss\n.ends\n")
        return decks.Corner(
            {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
             "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"}
        )

    def test_moving_offset_deck(self):
        text = characterise.offset_deck(self.corner(), 0.9, 1.25e5)
        self.assertIn("vpos psrc 0 pwl(", text)
        self.assertIn(".param slope=125000", text)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("Ravik characterisation"))
        self.assertEqual(lines[-1], ".end")
        self.assertLess(lines.index(".param vcm=0.900000"), len(lines) - 1)
        self.assertGreater(lines.index(".param vcm=0.900000"), lines.index(".endc"))

    def test_static_offset_deck_keeps_the_source(self):
        self.assertIn("vpos psrc 0 {vcm+vos/2}", characterise.offset_deck(self.corner(), 0.9))

    def test_without_signoff(self):
        with self.assertRaises(decks.SimulationError):
            decks.Corner({})


class Sweep(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "sweep.txt"
        path.write_text(text)
        return path

    def test_reads_rows(self):
        header = "temp-sweep " + " ".join(f"v(t{k})" for k in range(1, 16))
        row = "27 " + " ".join(f"{0.8 + 0.01 * k}" for k in range(1, 16))
        rows = characterise.read_sweep(self.write(header + "\n" + row + "\n"))
        self.assertEqual(rows[0][0], 27.0)
        self.assertAlmostEqual(characterise.lsb_of(rows[0][1]), 0.01)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(decks.SimulationError):
            characterise.read_sweep(self.write("temp-sweep v(t1)\n27 0.8\n"))

    def test_empty_sweep_fails(self):
        header = "temp-sweep " + " ".join(f"v(t{k})" for k in range(1, 16))
        with self.assertRaises(decks.SimulationError):
            characterise.read_sweep(self.write(header + "\n"))


class Compare(unittest.TestCase):
    def test_known_difference(self):
        model = [0.0] * 15
        transistor = [0.0] * 15
        model[2] = 0.25
        transistor[9] = -0.125
        largest, worst, differences = agreement.compare(model, transistor)
        self.assertEqual(largest, 0.25)
        self.assertEqual(worst, 3)
        self.assertEqual(differences[9], 0.125)

    def test_worst_in_both_orders(self):
        first = [0.0] * 15
        first[1], first[12] = -0.375, 0.125
        largest, worst, _ = agreement.compare(first, [0.0] * 15)
        self.assertEqual((largest, worst), (0.375, 2))
        largest, worst, _ = agreement.compare([0.0] * 15, first)
        self.assertEqual((largest, worst), (0.375, 2))
        second = [0.0] * 15
        second[1], second[12] = 0.125, -0.375
        self.assertEqual(agreement.compare(second, [0.0] * 15)[:2], (0.375, 13))

    def test_missing_on_both_sides_disagrees(self):
        model = [0.0] * 15
        transistor = [0.0] * 15
        model[0] = transistor[0] = agreement.MISSING_LSB
        self.assertEqual(agreement.compare(model, transistor)[:2], (agreement.MISSING_LSB, 1))

    def test_garbled_log_fails(self):
        path = Path(tempfile.mkdtemp()) / "garbled.log"
        path.write_text("cycle 1 code 01x0 over 0 under 0 ready 1\n")
        with self.assertRaises(decks.SimulationError):
            agreement.transition_errors(path)

    def test_ramp_parameters(self):
        values = agreement.ramp_parameters()
        self.assertEqual(values["vset"], 0.9)
        self.assertEqual(values["fclk"], 1e8)
        self.assertAlmostEqual(values["power_up"], 3e-6)
        self.assertEqual(values["lead"], 20)

    def test_spice_number(self):
        self.assertAlmostEqual(agreement.spice_number("5u"), 5e-6)
        self.assertAlmostEqual(agreement.spice_number("2meg"), 2e6)
        with self.assertRaises(ValueError):
            agreement.spice_number("{vdd}")


class Model(unittest.TestCase):
    """The model in Icarus on the ramp bench's ramp."""

    def ramp(self, parameters, range_high=0):
        folder = Path(tempfile.mkdtemp())
        log = agreement.run_model(folder, parameters, range_high, agreement.ramp_parameters())
        return agreement.transition_errors(log)

    def test_ideal(self):
        errors, values = self.ramp(parameter_file(tempfile.mkdtemp()))
        self.assertEqual(errors, [0.0] * 15)
        self.assertEqual(values["ready_low_samples"], 0)
        self.assertEqual(values["flag_errors"], 0)

    def test_offset_moves_its_transition(self):
        errors, _ = self.ramp(parameter_file(tempfile.mkdtemp(), offsets={3: 2.5e-3, 11: -3.8e-3}))
        self.assertEqual(errors[2], 0.25)
        self.assertEqual(errors[10], -0.375)
        self.assertEqual(sum(abs(e) for i, e in enumerate(errors) if i not in (2, 10)), 0.0)

    def test_lsb_and_temperature(self):
        # 2% at 127 C from tc1 alone puts the end transitions 0.13 LSB out.
        errors, values = self.ramp(parameter_file(tempfile.mkdtemp(), tc1=2e-4, temp=127.0))
        self.assertEqual(errors[0], -0.125)
        self.assertEqual(errors[14], 0.125)
        self.assertAlmostEqual(values["lsb_measured_lsb"], 1 + 0.25 / 14, places=6)

    def test_input_delay(self):
        # 8 ns on the ramp's 0.125 LSB a period reads 0.1 LSB low, so every transition is late.
        errors, _ = self.ramp(parameter_file(tempfile.mkdtemp(), delay_ns=8.0))
        self.assertEqual(errors, [0.125] * 15)
        errors, _ = self.ramp(parameter_file(tempfile.mkdtemp(), delay_ns=4.0))
        self.assertEqual(errors, [0.0] * 15)

    def test_input_delay_against_offset(self):
        # A 3 ns lag (0.0375 LSB) cancels -0.5 mV and takes +0.4 mV past half a step.
        path = parameter_file(tempfile.mkdtemp(), delay_ns=3.0, offsets={5: -0.5e-3, 6: 0.4e-3})
        errors, _ = self.ramp(path)
        self.assertEqual(errors[4], 0.0)
        self.assertEqual(errors[5], 0.125)

    def test_range_high(self):
        path = parameter_file(tempfile.mkdtemp(), lsb_27=0.02, offsets={8: 5e-3}, range_high=1)
        errors, _ = self.ramp(path, range_high=1)
        self.assertEqual(errors[7], 0.25)

    def test_uncharacterised_range_fails(self):
        with self.assertRaises(decks.SimulationError):
            self.ramp(parameter_file(tempfile.mkdtemp()), range_high=1)

    def test_no_parameter_file_fails(self):
        with self.assertRaises(subprocess.CalledProcessError):
            self.ramp(Path(tempfile.mkdtemp()) / "absent.params")


class Histogram(unittest.TestCase):
    def sine_codes(self, levels, samples=20000):
        codes = []
        for n in range(samples):
            x = 9.0 * math.sin(2 * math.pi * 997 * n / samples) - 0.5
            codes.append(-8 + sum(1 for level in levels if x > level))
        return codes

    def test_ideal_sine(self):
        dnl, inl, _ = linearity.sine_linearity(self.sine_codes([k - 8.5 for k in range(1, 16)]))
        self.assertLess(max(abs(v) for v in dnl.values()), 0.02)
        self.assertLess(max(abs(v) for v in inl.values()), 0.02)

    def test_one_wide_code(self):
        levels = [k - 8.5 for k in range(1, 16)]
        levels[8] += 0.4                         # code 0 wider, code 1 narrower
        dnl, inl, _ = linearity.sine_linearity(self.sine_codes(levels))
        self.assertAlmostEqual(dnl[0], 0.4, delta=0.03)
        self.assertAlmostEqual(dnl[1], -0.4, delta=0.03)
        self.assertAlmostEqual(inl[1], 0.4, delta=0.03)

    def test_end_code_not_reached_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.sine_linearity([0, 1, 2, 7])

    def test_ready_low_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes("sample 0 code 3 over 0 under 0 ready 0\n", 1)

    def test_short_log_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes("sample 0 code 3 over 0 under 0 ready 1\n", 2)

    def test_offset_draw(self):
        text = "temp 27\n" + "".join(f"offset_range0_t{k:02d} 1e-4\n" for k in range(1, 16))
        drawn, draws = linearity.drawn_parameters(text, 0, 1e-3, 5)
        again, _ = linearity.drawn_parameters(text, 0, 1e-3, 5)
        self.assertEqual(drawn, again)
        self.assertEqual(len(draws), 15)
        self.assertAlmostEqual(linearity.parameter(drawn, "offset_range0_t01"), 1e-4 + draws[1], places=12)
        with self.assertRaises(linearity.LinearityError):
            linearity.drawn_parameters(text, 1, 1e-3, 5)


if __name__ == "__main__":
    unittest.main()
