import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"

# the README's results columns and the datasheet's columns that must carry the same figures
SHARED = {"limit": "limit", "tt": "ci, tt", "worst corner": "ci, worst corner", "mismatch run": "ci, mismatch run"}
NUMBER = re.compile(r"(?<![\w.])[-+]?\d[\d,]*(\.\d+)?(?![\w.])")


class BadTable(Exception):
    pass


def numbers(cell):
    return [float(match.group(0).replace(",", "")) for match in NUMBER.finditer(cell)]


def keyed(header, rows, where):
    """Rows as {name: {column: cell}}, keyed by the first word of the first cell."""
    table = {}
    for cells in rows:
        if len(cells) != len(header):
            raise BadTable(f"{where}: a row has {len(cells)} cells against {len(header)} columns: {cells}")
        words = cells[0].split()
        if not words:
            raise BadTable(f"{where}: a row has no name: {cells}")
        if words[0] in table:
            raise BadTable(f"{where}: row {words[0]} appears twice")
        table[words[0]] = dict(zip(header, cells))
    if not table:
        raise BadTable(f"{where}: the table has no rows")
    return table


def readme_results(text):
    """The markdown table under the README's Results heading."""
    match = re.search(r"^## Results\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise BadTable("README: no Results section")
    lines = [line.strip() for line in match.group(1).splitlines() if line.strip().startswith("|")]
    if len(lines) < 3 or not re.fullmatch(r"\|( *:?-+:? *\|)+", lines[1]):
        raise BadTable("README: no results table")
    split = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header = [cell.lower() for cell in split[0]]
    return keyed(header, split[2:], "README")


def list_table(lines):
    """The rows of the list-table whose directive is the first line, as lists of cells."""
    rows, row_indent = [], None
    for line in lines[1:]:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith(":") and not rows:
            continue
        indent = len(line) - len(line.lstrip())
        if row_indent is None:
            if not stripped.startswith("* - "):
                raise BadTable(f"datasheet: unparsed line {line!r}")
            row_indent = indent
        if indent < row_indent:
            break
        if indent == row_indent and stripped.startswith("* - "):
            rows.append([stripped[4:].strip()])
        elif indent == row_indent + 2 and (stripped.startswith("- ") or stripped == "-"):
            rows[-1].append(stripped[2:].strip())
        elif indent >= row_indent + 4:
            rows[-1][-1] = (rows[-1][-1] + " " + stripped).strip()
        else:
            raise BadTable(f"datasheet: unparsed line {line!r}")
    return rows


def datasheet_results(text):
    """The list-table with a Row column under the datasheet's Electrical characteristics heading."""
    match = re.search(r"^Electrical characteristics\n-+\n(.*?)(?=^\S[^\n]*\n[-=]{3,}\n|\Z)", text, re.S | re.M)
    if not match:
        raise BadTable("datasheet: no Electrical characteristics section")
    body = match.group(1).splitlines()
    for index, line in enumerate(body):
        if line.strip().startswith(".. list-table::"):
            rows = list_table(body[index:])
            if rows and rows[0] and rows[0][0].lower() == "row":
                if len(rows) < 2:
                    raise BadTable("datasheet: the table has no rows")
                return keyed([cell.lower() for cell in rows[0]], rows[1:], "datasheet")
    raise BadTable("datasheet: no table of rows")


def differences(readme_text, datasheet_text):
    """Every row and column where the README's figures differ from the datasheet's."""
    readme = readme_results(readme_text)
    datasheet = datasheet_results(datasheet_text)
    found = []
    for column, other in SHARED.items():
        if not readme or column not in next(iter(readme.values())):
            raise BadTable(f"README: no column {column}")
        if other not in next(iter(datasheet.values())):
            raise BadTable(f"datasheet: no column {other}")
    for name, row in readme.items():
        if name not in datasheet:
            found.append(f"{name}: in the README, not in the datasheet")
            continue
        for column, other in SHARED.items():
            mine, theirs = numbers(row[column]), numbers(datasheet[name][other])
            if mine != theirs:
                found.append(f"{name}, {column}: README {row[column]!r}, datasheet {datasheet[name][other]!r}")
    found += [f"{name}: in the datasheet, not in the README" for name in datasheet if name not in readme]
    return found


README_SMALL = """# channel

## Results

| row | figure | limit | tt | worst corner | mismatch run | netlist | status |
|---|---|---|---|---|---|---|---|
| settle | settle_ns | 160 ns | 105.3 | 145.2 at ss_hot | none | extracted slice | met |
| flow_setup | setup_slack_ns | 0 ns | {slack} | (slow and fast libraries) | none | routed sequencer | met |

## Getting started
"""

DATASHEET_SMALL = """Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Characteristic
     - Limit
     - Schematic, tt
     - CI, tt
     - CI, worst corner
     - CI, mismatch run
     - CI netlist
   * - settle
     - Far-end settling to 1 mV
     - 160 ns
     - 104.9 ns
     - 105.3 ns
     - 145.2 ns at ss_hot
     - none
     - extracted slice
   * - flow_setup
     - Setup slack, 5 % derate
     - 0 ns
     - not run
     - {slack} ns
     - (slow and fast libraries)
     - none
     - routed sequencer

Typical curves
--------------
"""


class Checker(unittest.TestCase):
    def test_agreeing_pair(self):
        self.assertEqual(differences(README_SMALL.format(slack="57.48"), DATASHEET_SMALL.format(slack="57.48")), [])

    def test_readme_differs(self):
        found = differences(README_SMALL.format(slack="57.43"), DATASHEET_SMALL.format(slack="57.48"))
        self.assertEqual(len(found), 1)
        self.assertIn("flow_setup, tt", found[0])

    def test_datasheet_differs(self):
        found = differences(README_SMALL.format(slack="57.48"), DATASHEET_SMALL.format(slack="57.5"))
        self.assertEqual(len(found), 1)
        self.assertIn("flow_setup, tt", found[0])

    def test_row_in_one_table_only(self):
        datasheet = DATASHEET_SMALL.format(slack="57.48").replace("   * - settle\n", "   * - settling\n")
        found = differences(README_SMALL.format(slack="57.48"), datasheet)
        self.assertEqual(found, ["settle: in the README, not in the datasheet",
                                 "settling: in the datasheet, not in the README"])

    def test_garbled_readme_row_fails(self):
        readme = README_SMALL.format(slack="57.48").replace("| 105.3 | 145.2 at ss_hot ", "| 105.3 ")
        with self.assertRaises(BadTable):
            differences(readme, DATASHEET_SMALL.format(slack="57.48"))

    def test_garbled_datasheet_row_fails(self):
        datasheet = DATASHEET_SMALL.format(slack="57.48").replace("     - 145.2 ns at ss_hot\n", "")
        with self.assertRaises(BadTable):
            differences(README_SMALL.format(slack="57.48"), datasheet)

    def test_stray_line_in_the_datasheet_fails(self):
        datasheet = DATASHEET_SMALL.format(slack="57.48").replace("     - 104.9 ns\n", "    104.9 ns\n")
        with self.assertRaises(BadTable):
            differences(README_SMALL.format(slack="57.48"), datasheet)

    def test_missing_tables_fail(self):
        with self.assertRaises(BadTable):
            differences("# channel\n\n## Results\n\nNo table yet.\n", DATASHEET_SMALL.format(slack="57.48"))
        with self.assertRaises(BadTable):
            differences(README_SMALL.format(slack="57.48"), "Electrical characteristics\n---\n\nNone.\n")

    def test_numbers(self):
        self.assertEqual(numbers("0.395 mV, sample 2 at 27 C and 3.0 V"), [0.395, 2.0, 27.0, 3.0])
        self.assertEqual(numbers("15,649 s at ss_hot"), [15649.0])
        self.assertEqual(numbers("-0.37 to +1.2"), [-0.37, 1.2])


class Documents(unittest.TestCase):
    def test_readme_and_datasheet_agree(self):
        found = differences(README.read_text(), DATASHEET.read_text())
        self.assertEqual(found, [], "\n".join(found))


if __name__ == "__main__":
    unittest.main()
