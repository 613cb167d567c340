import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import fusemap  # noqa: E402

WINDOW = (10e-9, 32e-9)


def count(sources, fuses, windows):
    """fuses_live of a deck that drives fuse nodes straight from sources."""
    lines = ["* live-fuse count against driven nodes", "vfg fg 0 0", "vfgb fgb 0 pwl(0 0 12n 0 12.1n 0.2 30n 0.2 30.1n 0)"]
    lines += sources + fusemap.live_lines(fuses, windows)
    lines += [".tran 0.05n 40n", ".end"]
    with tempfile.TemporaryDirectory(prefix="fusemap_") as folder:
        deck = os.path.join(folder, "live.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    values = re.findall(r"^fuses_live\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(values) != 1:
        raise AssertionError(f"ngspice gave no single fuses_live:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return round(float(values[0]))


class LiveCount(unittest.TestCase):
    def test_read_current_counts_and_kick_does_not(self):
        sources = [
            "vread read 0 pwl(0 0 14n 0 14.1n 0.18 26n 0.18 26.1n 0)",
            "vkick kick 0 pwl(0 0 20n 0 20.1n 0.06 20.5n 0.06 20.6n 0)",
            "rstray stray fg 100k",
        ]
        fuses = [("read", "read", "fg", 0), ("kick", "kick", "fg", 0), ("stray", "stray", "fg", 0)]
        self.assertEqual(count(sources, fuses, {0: WINDOW}), 1)

    def test_threshold_on_the_average(self):
        # 50 mV over the whole strobe counts, 30 mV over half of it (15 mV average) does not
        sources = ["vfull full 0 0.05", "vhalf half 0 pwl(0 0 10n 0.03 21n 0.03 21.1n 0)"]
        fuses = [("full", "full", "fg", 0), ("half", "half", "fg", 0)]
        self.assertEqual(count(sources, fuses, {0: WINDOW}), 1)

    def test_drop_is_taken_against_its_own_fg_line(self):
        # a node that only follows its raised FG line carries nothing
        sources = ["vfollow follow 0 pwl(0 0 12n 0 12.1n 0.2 30n 0.2 30.1n 0)", "vabove above 0 0.25"]
        fuses = [("follow", "follow", "fgb", 0), ("above", "above", "fgb", 0)]
        self.assertEqual(count(sources, fuses, {0: WINDOW}), 1)

    def test_only_rows_read_are_counted(self):
        sources = ["vread read 0 0.18", "vother other 0 0.18"]
        fuses = [("read", "read", "fg", 0), ("other", "other", "fg", 5)]
        self.assertEqual(count(sources, fuses, {0: WINDOW}), 1)

    def test_no_row_read_fails(self):
        with self.assertRaises(ValueError):
            fusemap.live_lines([("a", "a", "fg", 3)], {0: WINDOW})


if __name__ == "__main__":
    unittest.main()
