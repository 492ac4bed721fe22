import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

VALUES = (CASES / "values.csv").read_text().splitlines()
PARAMETERS = {
    "iq_output": "Output-stage quiescent current",
    "settle_rise": "Settling time to 1 mV, rising",
    "phase_margin": "Phase margin",
    "offset_sigma": "Input offset",
    "model_icarus": "Model settling time error, Icarus",
    "logic_bench": "Enable logic bench failures",
    "iq_mismatch": "Output-stage quiescent current, mismatch",
    "shortcircuit_current": "Short-circuit current",
}


# HELPERS

def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(old, new):
    assert old in VALUES
    return [new if line == old else line for line in VALUES]


def without(prefix):
    return [line for line in VALUES if not line.startswith(prefix)]


def run(tmp_path, values=None, template=None, config=CASES / "sheet.toml", pending=CASES / "pending"):
    output = tmp_path / "datasheet.md"
    arguments = [str(values or values_file(tmp_path, VALUES)), "--config", str(config), "--pending", str(pending),
                 "--template", str(template or CASES / "sheet.md.in"), "--output", str(output)]
    return datasheet.main(arguments), output


def written(tmp_path, **options):
    status, output = run(tmp_path, **options)
    assert status == 0
    return output.read_text()


def characteristics(text):
    """Cells of the characteristics table by row name, Parameter and Conditions left out."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        for name, parameter in PARAMETERS.items():
            if len(cells) == 9 and cells[0] == parameter:
                rows[name] = cells[2:]
    return rows


def iq_table(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if len(cells) == 3 and cells[0] in ("tt", "ss_hot", "ff_cold"):
            rows[cells[0]] = cells[1:]
    return rows


def fails(tmp_path, capsys, words, **options):
    status, output = run(tmp_path, **options)
    assert status != 0
    assert not output.exists()
    assert words in capsys.readouterr().err


# KNOWN ANSWERS

def test_first_line_says_generated(tmp_path):
    first = written(tmp_path).splitlines()[0]
    assert first.startswith("<!--") and first.endswith("-->")
    assert "doc/datasheet.py" in first and "doc/datasheet.md.in" in first


def test_min_typ_max_over_corners(tmp_path):
    rows = characteristics(written(tmp_path))
    assert rows["iq_output"] == ["48.0", "60.0", "72.0", "uA", "42 to 78", "met", "extracted"]
    assert rows["settle_rise"] == ["0.500", "1.00", "2.00", "us", "≤ 3", "met", "extracted"]


def test_worst_case_per_corner(tmp_path):
    rows = characteristics(written(tmp_path))
    assert rows["phase_margin"][:3] == ["66.0", "70.0", "75.0"]
    assert rows["shortcircuit_current"][:3] == ["6.00", "12.0", "16.0"]


def test_mismatch_rows(tmp_path):
    rows = characteristics(written(tmp_path))
    assert rows["offset_sigma"][:3] == ["–", "1.50", "–"]
    assert rows["iq_mismatch"][:3] == ["55.0", "60.7", "66.0"]


def test_locked_rows_first(tmp_path):
    rows = list(characteristics(written(tmp_path)))
    assert rows == list(PARAMETERS)


def test_pending_rows_are_not_measured(tmp_path):
    text = written(tmp_path)
    rows = characteristics(text)
    assert rows["model_icarus"] == ["not measured"] * 3 + ["%", "≤ 15", "not measured", "model"]
    assert rows["logic_bench"][-2:] == ["not measured", "RTL"]
    assert "model not measured." in text
    assert "| `fault_logic` | open | planted logic fault, not built yet |" in text


def test_inline_figures(tmp_path):
    text = written(tmp_path)
    assert "Short circuit 16.0 mA (ff_cold rail=0, extracted)" in text
    assert "Iq 60.0 uA (tt, extracted)" in text


def test_iq_deviation_from_typical(tmp_path):
    assert iq_table(written(tmp_path)) == {"tt": ["60.0", "+0.0"], "ss_hot": ["48.0", "-20.0"],
                                           "ff_cold": ["72.0", "+20.0"]}


def test_schematic_netlist_is_named(tmp_path):
    lines = [line.replace(",configured", ",schematic") if line.startswith("settle_rise") else line for line in VALUES]
    rows = characteristics(written(tmp_path, values=values_file(tmp_path, lines)))
    assert rows["settle_rise"][-1] == "schematic"
    assert rows["iq_output"][-1] == "extracted"


def test_unmet_row_is_listed(tmp_path):
    text = written(tmp_path, values=values_file(tmp_path, replaced("settle_rise,ss_hot,2.0,us,configured",
                                                                    "settle_rise,ss_hot,3.5,us,configured")))
    assert characteristics(text)["settle_rise"][:3] == ["0.500", "1.00", "3.50"]
    assert characteristics(text)["settle_rise"][-2] == "unmet"
    assert "| Settling time to 1 mV, rising (`settle_rise`) | unmet | not on the pending list |" in text


def test_pending_row_with_a_value_is_shown(tmp_path):
    text = written(tmp_path, values=values_file(tmp_path, VALUES + ["logic_bench,tt,0,,configured"]))
    assert characteristics(text)["logic_bench"][:3] == ["–", "0", "–"]
    assert characteristics(text)["logic_bench"][-2] == "met"


# BOTH ORDERS

def test_order_of_lines_does_not_matter(tmp_path):
    assert written(tmp_path, values=values_file(tmp_path, VALUES[:1] + VALUES[:0:-1])) == written(tmp_path)


@pytest.mark.parametrize("first, second", [(70, 80), (80, 70)])
def test_phase_margin_takes_the_lower_case(tmp_path, first, second):
    lines = replaced("phase_margin,tt rl=10k,80,deg,configured", f"phase_margin,tt rl=10k,{first},deg,configured")
    lines = [f"phase_margin,tt rl=1T,{second},deg,configured" if line.startswith("phase_margin,tt rl=1T") else line
             for line in lines]
    assert characteristics(written(tmp_path, values=values_file(tmp_path, lines)))["phase_margin"][1] == "70.0"


@pytest.mark.parametrize("first, second", [(10, 12), (12, 10)])
def test_short_circuit_takes_the_higher_case(tmp_path, first, second):
    lines = replaced("shortcircuit_current,tt rail=0,10,mA,configured", f"shortcircuit_current,tt rail=0,{first},mA,configured")
    lines = [f"shortcircuit_current,tt rail=1,{second},mA,configured" if line.startswith("shortcircuit_current,tt rail=1")
             else line for line in lines]
    assert characteristics(written(tmp_path, values=values_file(tmp_path, lines)))["shortcircuit_current"][1] == "12.0"


@pytest.mark.parametrize("ss_hot, ff_cold", [(0.5, 2.0), (2.0, 0.5)])
def test_min_and_max_not_swapped(tmp_path, ss_hot, ff_cold):
    lines = replaced("settle_rise,ss_hot,2.0,us,configured", f"settle_rise,ss_hot,{ss_hot},us,configured")
    lines = [f"settle_rise,ff_cold,{ff_cold},us,configured" if line.startswith("settle_rise,ff_cold") else line
             for line in lines]
    assert characteristics(written(tmp_path, values=values_file(tmp_path, lines)))["settle_rise"][:3] == ["0.500", "1.00", "2.00"]


def test_worst_with_both_limits():
    row = datasheet.Row("band", {"min": 42, "max": 78}, True, ["tt"])
    low, high = datasheet.Value("tt", "a", 45.0, "configured"), datasheet.Value("tt", "b", 74.0, "configured")
    assert datasheet.worst(row, [low, high]) is low
    assert datasheet.worst(row, [high, low]) is low


# IQ WITHIN 30%

@pytest.mark.parametrize("corner, value", [("ss_hot", 45), ("ff_cold", 75), ("ss_hot", 42.01), ("ff_cold", 77.99)])
def test_iq_inside_30_percent(tmp_path, corner, value):
    lines = [f"iq_output,{corner},{value},uA,configured" if line.startswith(f"iq_output,{corner},") else line
             for line in VALUES]
    status, _ = run(tmp_path, values=values_file(tmp_path, lines))
    assert status == 0


@pytest.mark.parametrize("corner, value, deviation", [("ss_hot", 40, "-33.3%"), ("ff_cold", 80, "+33.3%"),
                                                      ("ss_hot", 41.9, "-30.2%"), ("ff_cold", 78.1, "+30.2%")])
def test_iq_beyond_30_percent(tmp_path, capsys, corner, value, deviation):
    lines = [f"iq_output,{corner},{value},uA,configured" if line.startswith(f"iq_output,{corner},") else line
             for line in VALUES]
    fails(tmp_path, capsys, f"{corner} {deviation}", values=values_file(tmp_path, lines))


def test_iq_beyond_30_percent_of_a_moved_typical(tmp_path, capsys):
    lines = replaced("iq_output,tt,60,uA,configured", "iq_output,tt,75,uA,configured")
    fails(tmp_path, capsys, "ss_hot -36.0%", values=values_file(tmp_path, lines))


def test_script_exit_status(tmp_path):
    lines = replaced("iq_output,ss_hot,48,uA,configured", "iq_output,ss_hot,40,uA,configured")
    command = [sys.executable, str(ROOT / "doc/datasheet.py"), str(values_file(tmp_path, lines)),
               "--config", str(CASES / "sheet.toml"), "--pending", str(CASES / "pending"),
               "--template", str(CASES / "sheet.md.in"), "--output", str(tmp_path / "datasheet.md")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "iq_output" in result.stderr and "30%" in result.stderr


# MISSING OR GARBLED INPUT

def test_missing_values_file(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read", values=tmp_path / "absent.csv")


def test_missing_config(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read", config=tmp_path / "absent.toml")


def test_missing_template(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read", template=tmp_path / "absent.md.in")


def test_missing_column(tmp_path, capsys):
    lines = [line.rpartition(",")[0] for line in VALUES]
    fails(tmp_path, capsys, "no column netlist", values=values_file(tmp_path, lines))


def test_empty_values_file(tmp_path, capsys):
    fails(tmp_path, capsys, "no column", values=values_file(tmp_path, []))


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "1.2.3"])
def test_value_not_a_number(tmp_path, capsys, text):
    lines = replaced("settle_rise,tt,1.0,us,configured", f"settle_rise,tt,{text},us,configured")
    fails(tmp_path, capsys, "line 5", values=values_file(tmp_path, lines))


def test_ragged_line(tmp_path, capsys):
    lines = replaced("settle_rise,tt,1.0,us,configured", "settle_rise,tt,1.0,us")
    fails(tmp_path, capsys, "fields", values=values_file(tmp_path, lines))


def test_row_without_value(tmp_path, capsys):
    fails(tmp_path, capsys, "row settle_rise", values=values_file(tmp_path, without("settle_rise,")))


def test_row_missing_at_one_corner(tmp_path, capsys):
    fails(tmp_path, capsys, "ff_cold (0 of 1)", values=values_file(tmp_path, without("settle_rise,ff_cold")))


def test_row_missing_one_case(tmp_path, capsys):
    fails(tmp_path, capsys, "ss_hot (1 of 2)", values=values_file(tmp_path, without("phase_margin,ss_hot rl=1T")))


def test_row_missing_when_not_pending(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("sheet:spec:logic_*   not built\n")
    fails(tmp_path, capsys, "row model_icarus", pending=pending)


def test_missing_pending_file(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read", pending=tmp_path / "absent")


def test_unknown_row(tmp_path, capsys):
    fails(tmp_path, capsys, "dc_gain", values=values_file(tmp_path, VALUES + ["dc_gain,tt,90,dB,configured"]))


def test_unknown_corner(tmp_path, capsys):
    lines = replaced("settle_rise,tt,1.0,us,configured", "settle_rise,ss_cold,1.0,us,configured")
    fails(tmp_path, capsys, "ss_cold", values=values_file(tmp_path, lines))


def test_wrong_unit(tmp_path, capsys):
    lines = replaced("settle_rise,tt,1.0,us,configured", "settle_rise,tt,1000,ns,configured")
    fails(tmp_path, capsys, "unit", values=values_file(tmp_path, lines))


def test_value_given_twice(tmp_path, capsys):
    fails(tmp_path, capsys, "second value", values=values_file(tmp_path, VALUES + ["settle_rise,tt,1.1,us,configured"]))


@pytest.mark.parametrize("placeholder", ["{{tables}}", "{{worst}}", "{{worst dc_gain}}", "{{characteristics iq_output}}"])
def test_unknown_placeholder(tmp_path, capsys, placeholder):
    template = tmp_path / "sheet.md.in"
    template.write_text((CASES / "sheet.md.in").read_text() + placeholder + "\n")
    fails(tmp_path, capsys, "dc_gain" if "dc_gain" in placeholder else "placeholder", template=template)


def test_unclosed_placeholder(tmp_path, capsys):
    template = tmp_path / "sheet.md.in"
    template.write_text("{{characteristics}\n")
    fails(tmp_path, capsys, "unclosed", template=template)


def test_garbled_config(tmp_path, capsys):
    config = tmp_path / "sheet.toml"
    config.write_text((CASES / "sheet.toml").read_text().replace('min = 42', 'min = '))
    fails(tmp_path, capsys, "sheet.toml", config=config)
