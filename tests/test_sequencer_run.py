import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, "..", path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("sequencer_run", "rtl/tb/run.py")


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ParseCount(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(run.parse_count(case("sequencer_bench.log"), "failures"), 21)

    def test_other_names_ignored(self):
        text = "case_failures = 4\nfailures = 2\nunknown_outputs = 9\n"
        self.assertEqual(run.parse_count(text, "failures"), 2)
        self.assertEqual(run.parse_count(text, "unknown_outputs"), 9)

    def test_missing(self):
        text = case("sequencer_bench.log").replace("failures = 21", "")
        with self.assertRaises(run.BenchError):
            run.parse_count(text, "failures")

    def test_garbled(self):
        for value in ("1x", "-3", "2.5", "", "x"):
            with self.subTest(value=value), self.assertRaises(run.BenchError):
                run.parse_count(f"failures = {value}\n", "failures")

    def test_printed_twice(self):
        with self.assertRaises(run.BenchError):
            run.parse_count("failures = 0\nfailures = 0\n", "failures")


class Benches(unittest.TestCase):
    def test_figures_distinct(self):
        figures = [figure for _, _, _, figure in run.BENCHES]
        self.assertEqual(len(figures), len(set(figures)))

    def test_controller_figures(self):
        figures = {figure for _, _, _, figure in run.BENCHES}
        self.assertLessEqual({"controller_failures", "controller_unknown_outputs"}, figures)


if __name__ == "__main__":
    unittest.main()
