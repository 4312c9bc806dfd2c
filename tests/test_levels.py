import inspect
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.parameters import Parameters  # noqa: E402
from trim import search  # noqa: E402

LEVELS = ROOT / "benches" / "levels.inc"
NAMES = ("refn_level", "refp_level")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BadLevels(Exception):
    pass


def read_levels(text, names=NAMES):
    """The numeric .param values of the benches' levels include, by name."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for pair in fields[1:]:
            name, equals, value = pair.partition("=")
            if not equals or not name:
                raise BadLevels(f"unparsed .param entry {pair!r}")
            if name in names:
                if not NUMBER.fullmatch(value):
                    raise BadLevels(f"{name} is not a number: {value!r}")
                if name in found:
                    raise BadLevels(f"{name} is set twice")
                found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BadLevels(f"no value for {', '.join(missing)}")
    return found


class Reader(unittest.TestCase):
    def test_known_values(self):
        text = "* board levels\n.param refn_level=1.9 refp_level=2.1e0\n.param hi={vlogic}\n"
        self.assertEqual(read_levels(text), {"refn_level": 1.9, "refp_level": 2.1})

    def test_missing_value_fails(self):
        with self.assertRaises(BadLevels):
            read_levels(".param refn_level=1.968\n")

    def test_empty_file_fails(self):
        with self.assertRaises(BadLevels):
            read_levels("")

    def test_expression_fails(self):
        with self.assertRaises(BadLevels):
            read_levels(".param refn_level={vdd*0.6} refp_level=2.032\n")

    def test_garbled_entry_fails(self):
        with self.assertRaises(BadLevels):
            read_levels(".param refn_level 1.968 refp_level=2.032\n")

    def test_twice_fails(self):
        with self.assertRaises(BadLevels):
            read_levels(".param refn_level=1.968 refp_level=2.032\n.param refn_level=1.9\n")


class ModelAgrees(unittest.TestCase):
    def setUp(self):
        self.levels = read_levels(LEVELS.read_text())

    def test_model_references(self):
        self.assertEqual(Parameters.refn, self.levels["refn_level"])
        self.assertEqual(Parameters.refp, self.levels["refp_level"])

    def test_trim_seed_references(self):
        defaults = inspect.signature(search.seeded).parameters
        self.assertEqual(defaults["refn"].default, self.levels["refn_level"])
        self.assertEqual(defaults["refp"].default, self.levels["refp_level"])

    def test_no_bench_types_the_references(self):
        typed = []
        for path in sorted((ROOT / "benches").iterdir()):
            if path == LEVELS or path.suffix not in (".sp", ".inc"):
                continue
            for number, line in enumerate(path.read_text().splitlines(), 1):
                if re.search(r"(?<![\d.])(1\.968|2\.032)(?!\d)", line):
                    typed.append(f"{path.name}:{number}: {line.strip()}")
        self.assertEqual(typed, [], "\n".join(typed))


if __name__ == "__main__":
    unittest.main()
