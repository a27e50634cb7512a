import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
CASES = ROOT / "tests" / "cases" / "rules"
KIT_LAYERS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
              / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f",
              "TM2.bR"]


def interpreter():
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    return os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


PYTHON = interpreter()


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([PYTHON, str(GENERATOR)], check=True, timeout=60)


class Report:
    def __init__(self, process):
        self.code = process.returncode
        self.text = process.stdout + process.stderr
        self.lines = process.stdout.splitlines()

    def line(self, rule):
        found = [line for line in self.lines if line.split()[0] == rule]
        assert len(found) == 1, self.text
        return found[0]

    def figure(self, rule):
        match = re.search(r"_um = (\S+)", self.line(rule))
        assert match, self.text
        return float(match.group(1))

    def failing(self):
        return [line.split()[0] for line in self.lines[:-1] if line.endswith(" FAIL")]


def run(name, *options):
    process = subprocess.run([PYTHON, str(SCRIPT), str(CASES / f"{name}.gds"), *options],
                             capture_output=True, text=True, timeout=60)
    return Report(process)


def assert_verdict(report, holds):
    assert report.lines, report.text
    assert report.lines[-1] == ("RULES PASS" if holds else "RULES FAIL"), report.text
    assert (report.code == 0) == holds, report.text


def test_clean_layout_holds_every_rule():
    report = run("clean")
    assert_verdict(report, True)
    assert [line.split()[0] for line in report.lines[:-1]] == RULE_NAMES
    expected = {"LU.b": 12.34, "M1.e": 0.25, "M1.f": 0.70, "M2.e": 0.30, "M2.f": 0.65, "M3.e": 0.26,
                "TM2.bR": 5.20}
    for rule, figure in expected.items():
        assert report.figure(rule) == pytest.approx(figure, abs=5e-4), rule
    assert "no line wider than 10.0 um" in report.line("M3.f")
    assert "no line wider than 0.39 um" in report.line("M4.e")
    assert "no shapes, nothing to measure" in report.line("M5.e")


MEASURED = [
    ("lu_19p9", "LU.b", 19.90, True),
    ("lu_20p1_thick", "LU.b", 20.10, False),
    ("lu_diagonal", "LU.b", 15.00, True),
    ("lu_order_near_far", "LU.b", 15.00, True),
    ("lu_order_far_near", "LU.b", 15.00, True),
    ("lu_blocked_tie", "LU.b", 19.00, True),
    ("m1e_w031_s021", "M1.e", 0.21, False),
    ("m1e_w031_s022", "M1.e", 0.22, True),
    ("m1f_w101_s059", "M1.f", 0.59, False),
    ("m2_order_a", "M2.e", 0.27, True),
    ("m2_order_b", "M2.e", 0.27, True),
    ("m2e_w040_s023", "M2.e", 0.23, False),
    ("m2e_w040_s024", "M2.e", 0.24, True),
    ("m2f_w101_s059", "M2.f", 0.59, False),
    ("m2f_w101_s060", "M2.f", 0.60, True),
    ("m3e_w040_s023", "M3.e", 0.23, False),
    ("m4e_w040_s023", "M4.e", 0.23, False),
    ("m4e_w040_s024", "M4.e", 0.24, True),
    ("m4f_w101_s059", "M4.f", 0.59, False),
    ("m4f_w101_s060", "M4.f", 0.60, True),
    ("m5e_w040_s023", "M5.e", 0.23, False),
    ("tm2_w51_s49", "TM2.bR", 4.90, False),
    ("tm2_w51_s50", "TM2.bR", 5.00, True),
    ("tm2_ww_s49", "TM2.bR", 4.90, False),
    ("m1e_ww_s021", "M1.e", 0.21, False),
    ("m1e_ww_s022", "M1.e", 0.22, True),
    ("m1f_ww_s059", "M1.f", 0.59, False),
    ("m3e_ww_s023", "M3.e", 0.23, False),
    ("m3e_ww_s024", "M3.e", 0.24, True),
    ("m3e_ww_s050", "M3.e", 0.50, True),
    ("m3_mix_a", "M3.e", 0.26, True),
    ("m3_mix_b", "M3.e", 0.26, True),
    ("m3_notch", "M3.e", 0.30, True),
    ("m3_tail", "M3.e", 0.23, False),
    ("m3_hook", "M3.e", 0.23, False),
]


@pytest.mark.parametrize("name, rule, figure, holds", MEASURED)
def test_worst_figure(name, rule, figure, holds):
    report = run(name)
    assert_verdict(report, holds)
    assert report.figure(rule) == pytest.approx(figure, abs=5e-4)
    assert report.failing() == ([] if holds else [rule]), report.text


NOT_QUALIFYING = [
    ("m1e_w029_s021", "M1.e", "no line wider than 0.3 um"),
    ("m1e_run09", "M1.e", "space_um > 1.100"),
    ("m2e_w038_s023", "M2.e", "no line wider than 0.39 um"),
    ("m2e_run09", "M2.e", "space_um > 1.200"),
    ("m2f_w099_s059", "M2.f", "no line wider than 10.0 um"),
    ("m2f_run99", "M2.f", "space_um > 3.000"),
    ("m4e_w038_s023", "M4.e", "no line wider than 0.39 um"),
    ("m4e_run09", "M4.e", "space_um > 1.200"),
    ("m4f_w099_s059", "M4.f", "no line wider than 10.0 um"),
    ("m4f_run99", "M4.f", "space_um > 3.000"),
    ("tm2_w49_s49", "TM2.bR", "no line wider than 5.0 um"),
    ("tm2_run49", "TM2.bR", "space_um > 25.000"),
    ("tm2_inductor", "TM2.bR", "no line wider than 5.0 um"),
]


@pytest.mark.parametrize("name, rule, phrase", NOT_QUALIFYING)
def test_narrow_line_or_short_run_holds(name, rule, phrase):
    report = run(name)
    assert_verdict(report, True)
    assert phrase in report.line(rule), report.text


def test_missing_tie_fails():
    report = run("lu_no_tie")
    assert_verdict(report, False)
    assert "worst_um = inf" in report.line("LU.b")
    assert "no pSD tie" in report.line("LU.b")


@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("zero_bytes", "cannot read"),
    ("not_gds", "cannot read"),
    ("no_cells", "holds no cells"),
    ("empty", "holds no shapes"),
    ("no_activ", "Activ (1/0) has no shapes"),
    ("two_tops", "--top"),
])
def test_unusable_input_fails(name, message):
    report = run(name)
    assert_verdict(report, False)
    assert message in report.text
    assert not any(line.split()[0] in RULE_NAMES for line in report.lines), report.text


def test_named_top_cell():
    assert_verdict(run("two_tops", "--top", "TOP"), True)
    report = run("two_tops", "--top", "MISSING")
    assert_verdict(report, False)
    assert "no cell named MISSING" in report.text


def layer_table(path, module):
    code = (f"import json, sys; sys.path.insert(0, {str(path.parent)!r}); "
            f"import {module}; print(json.dumps({module}.LAYERS))")
    process = subprocess.run([PYTHON, "-c", code], capture_output=True, text=True, check=True, timeout=60)
    return json.loads(process.stdout)


def test_layer_numbers_follow_kit():
    text = KIT_LAYERS.read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    for table in (layer_table(SCRIPT, "rules"), layer_table(GENERATOR, "make_rule_cases")):
        for name, (layer, datatype) in table.items():
            purpose = name if "." in name else f"{name}.drawing"
            assert kit[purpose] == f"{layer}/{datatype}", name
