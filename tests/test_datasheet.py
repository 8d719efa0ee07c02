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
