import tempfile
import unittest
from pathlib import Path

from tools import datasheet


class ValuesTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "values.csv"
        path.write_text(text)
        return path

    def test_rows_by_corner(self):
        path = self.write("row,where,value,unit,netlist\n"
                          "duty_cycle,tt sample 1,49.5,%,schematic\n"
                          "duty_cycle,tt sample 2,48.9,%,schematic\n"
                          "duty_cycle,ss sample 1,50.2,%,schematic\n")
        values = datasheet.read_values(path)
        self.assertEqual(values["duty_cycle"]["tt"], [49.5, 48.9])
        self.assertEqual(datasheet.spread(values["duty_cycle"]["tt"]), "48.9 to 49.5")
        self.assertEqual(datasheet.spread([48.9, 49.5]), "48.9 to 49.5")
        self.assertEqual(datasheet.spread(values["duty_cycle"]["ss"]), "50.2")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(Path("/nonexistent/values.csv"))

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\nspur,tt,minus forty,dBc,configured\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_corner_fails(self):
        path = self.write("row,where,value,unit,netlist\nspur,nokit,-40,dBc,configured\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_columns_fail(self):
        path = self.write("name,value\nspur,-40\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)


if __name__ == "__main__":
    unittest.main()


class StatusTest(unittest.TestCase):
    REPORT = {"checks": {"spec": {
        "items": [{"name": "jitter", "status": "pass"}, {"name": "monitor_error", "status": "fail"}],
        "notes": ["stretch row jitter_stretch, met: 7.3 ps (at most 12) at tt",
                  "stretch row duty_cycle_stretch, missed: 47.9 % (at least 48, at most 52) at ff sample 1"]}}}

    def test_items_and_stretch_notes(self):
        self.assertEqual(datasheet.row_status(self.REPORT, "jitter"), "pass")
        self.assertEqual(datasheet.row_status(self.REPORT, "monitor_error"), "fail")
        self.assertEqual(datasheet.row_status(self.REPORT, "jitter_stretch"), "met (stretch)")
        self.assertEqual(datasheet.row_status(self.REPORT, "duty_cycle_stretch"), "missed (stretch)")

    def test_row_in_neither_is_not_run(self):
        self.assertEqual(datasheet.row_status(self.REPORT, "power"), "not run")
        self.assertEqual(datasheet.row_status({}, "jitter"), "not run")
