# ----------------------------------------------------------------------------
# test_tables.py  known-answer tests of the results-table generator
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402


@pytest.fixture
def config():
    return tables.load_config("tests/cases/tables/stage.toml", root=ROOT)


def summary(config, name="values.csv"):
    lines = tables.summarise(config, tables.read_values(CASES / name))
    return {line["name"]: line for line in lines}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_included_rows_come_first(config):
    names = [spec["name"] for spec in config["spec"]]
    assert names == ["current", "impedance", "agreement", "logic", "slack", "stretch", "dac_step"]


@pytest.mark.parametrize("figure, kind", [
    ("codes.ifs_ma", "extracted"),
    ("rout.rout_mohm", "extracted"),
    ("model.charge_error_pct", "model"),
    ("seq.failures", "logic, Icarus"),
    ("seq_reset.unknown_outputs", "logic, Icarus"),
    ("flow.setup_slack_ns", "routed layout"),
    ("dac_alone.step_ua", "schematic"),
    ("rgc_sink.area_um2", "layout"),
    ("nothing.figure", "no bench"),
])
def test_what_each_bench_simulates(config, figure, kind):
    assert tables.simulated(config, figure) == kind


def test_a_stage_without_layout_is_schematic(config):
    config["cell"] = []
    assert tables.simulated(config, "codes.ifs_ma") == "schematic"


def test_a_missing_configuration_fails():
    with pytest.raises(tables.TableError, match="no such file"):
        tables.load_config("tests/cases/tables/absent.toml", root=ROOT)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def test_min_typical_and_max_over_the_corners(config):
    current = summary(config)["current"]
    assert current["min"] == "1.16 (ss_cold)"
    assert current["typical"] == "1.17 to 1.172"
    assert current["max"] == "1.181 (ff_hot)"
    assert current["limit"] == "1.1 to 1.2"
    assert current["unit"] == "mA"


def test_places_name_temperature_and_supply(config):
    impedance = summary(config)["impedance"]
    assert impedance["min"] == "60 (ss_cold, 85 C, VDDH 3.0 V)"
    assert impedance["max"] == "146 (ss_cold, -20 C, VDDH 3.0 V)"
    assert impedance["typical"] == "61 to 140"
    assert impedance["limit"] == "at least 10"


def test_rows_not_run_are_printed_as_not_run(config):
    lines = summary(config)
    for name in ("agreement", "logic", "slack"):
        assert lines[name]["min"] == lines[name]["typical"] == lines[name]["max"] == "not run"
    problems = tables.missing(lines.values())
    assert "agreement: not run" in problems
    assert "slack: not run" in problems


def test_an_empty_value_is_reported(config):
    step = summary(config)["dac_step"]
    assert step["max"] == "1.5 (tt)"
    assert step["notes"] == ["no value at ss_cold"]
    assert "dac_step: no value at ss_cold" in tables.missing([step])


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "not a number"),
    ("values_short_line.csv", "4 fields"),
    ("values_other_header.csv", "header"),
    ("absent.csv", "no such file"),
])
def test_a_garbled_or_missing_file_fails(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_values(CASES / name)


def test_an_empty_file_fails(tmp_path):
    empty = tmp_path / "values.csv"
    empty.write_text("")
    with pytest.raises(tables.TableError, match="empty"):
        tables.read_values(empty)


def test_a_unit_unlike_the_configuration_fails(config):
    with pytest.raises(tables.TableError, match="unit uA"):
        summary(config, "values_other_unit.csv")


def test_a_row_the_configuration_lacks_fails(config):
    with pytest.raises(tables.TableError, match="gain"):
        summary(config, "values_unknown_row.csv")


def test_an_out_folder_is_read_through_its_spec_folder(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "values.csv", tmp_path / "spec" / "values.csv")
    assert tables.read_values(tmp_path) == tables.read_values(CASES / "values.csv")


# ----------------------------------------------------------------------------
# Status and output
# ----------------------------------------------------------------------------

def test_status_comes_from_the_report(config):
    statuses = {"current": "pass", "impedance": "fail", "agreement": "fail"}
    lines = tables.summarise(config, tables.read_values(CASES / "values.csv"), statuses, {"agreement"})
    status = {line["name"]: line["status"] for line in lines}
    assert status["current"] == "met"
    assert status["impedance"] == "missed"
    assert status["agreement"] == "pending"
    assert status["logic"] == "not run"
    assert status["stretch"] == "stretch, gates nothing"


def test_the_document_names_command_run_and_commit(config):
    lines = tables.summarise(config, tables.read_values(CASES / "values.csv"))
    text = tables.rst_document(lines, config, "python3 doc/tables.py X", "the case run", "abc1234")
    head = text.splitlines()[:2]
    assert head[0] == ".. Generated by python3 doc/tables.py X"
    assert "the case run, commit abc1234" in head[1]
    assert "   * - dac_step" in text
    assert text.count("   * - ") == 1 + 7


def test_the_readme_table_is_rewritten_between_its_markers(config, tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "readme.md", readme)
    lines = tables.summarise(config, tables.read_values(CASES / "values.csv"))
    tables.rewrite_readme(readme, lines, config, "python3 doc/tables.py X", "the case run", "abc1234")
    text = readme.read_text()
    assert text.startswith("# Stage\n\nText before the table.\n")
    assert text.endswith("<!-- results table: end -->\n\nText after the table.\n")
    assert "| old | table |" not in text
    assert "| current | full-scale current | 1.16 (ss_cold) | 1.17 to 1.172 |" in text


def test_a_readme_without_markers_fails(config, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Stage\n")
    with pytest.raises(tables.TableError, match="0 pairs"):
        tables.rewrite_readme(readme, [], config, "command", "run", "commit")


def test_bars_are_escaped_in_the_document(config):
    lines = tables.summarise(config, tables.read_values(CASES / "values.csv"))
    lines[0]["about"] = "largest |DNL| of the sweep"
    text = tables.rst_document(lines, config, "command", "run", "commit")
    assert "     - largest \\|DNL\\| of the sweep" in text


def test_a_row_number_does_not_start_a_list(config):
    lines = tables.summarise(config, tables.read_values(CASES / "values.csv"))
    lines[0]["about"] = "(1) full-scale current"
    text = tables.rst_document(lines, config, "command", "run", "commit")
    assert "     - \\(1) full-scale current" in text


def test_the_sentence_names_what_is_drawn(config):
    partly = tables.simulated_sentence(config)
    assert "rgc_sink is extracted" in partly and "other blocks are simulated from their schematics" in partly
    whole = dict(config, cell=config["cell"] + [{"name": "dac6", "layout": "build/gds/dac6.gds"}])
    sentence = tables.simulated_sentence(whole)
    assert "every listed cell (dac6 and rgc_sink) is extracted from its layout" in sentence
    assert "schematic" not in sentence
