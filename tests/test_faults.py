import subprocess
import unittest

from javot import ROOT

FAULTS = ROOT / "tests" / "faults"


class PatchTest(unittest.TestCase):
    """GNU patch keeps a .orig backup of a file whose hunks land at an offset, so each fault patch must fit exactly."""

    def test_each_patch_applies_exactly(self):
        patches = sorted(FAULTS.glob("*.patch"))
        self.assertGreater(len(patches), 0)
        for path in patches:
            done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(path)], cwd=ROOT,
                                  capture_output=True, text=True, timeout=60)
            self.assertEqual(done.returncode, 0, f"{path.name}: {done.stdout}{done.stderr}")
            self.assertNotIn("offset", done.stdout, path.name)


if __name__ == "__main__":
    unittest.main()
