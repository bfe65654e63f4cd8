from pathlib import Path

import pytest

from binas import runs

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "run"


def case_run(tmp_path, table=None, values=None):
    """A copy of the small case run, with the table or the values replaced."""
    folder = tmp_path / "steps"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table if table is not None else (CASE / "table.md").read_text())
    (folder / "spec" / "values.csv").write_text(values if values is not None else (CASE / "values.csv").read_text())
    (folder / "report.json").write_text('{"verdict": "OPEN"}\n')
    return folder


def load(tmp_path, **replaced):
    return runs.load_run("steps.toml", CASE, case_run(tmp_path, **replaced))


def test_project_sources_follow_the_layout_key_and_the_gate_view():
    config = runs.load_config("signoff/binas.toml", ROOT)
    sources = {bench: runs.bench_source(config, bench) for bench in config.benches}
    for bench in ("staircase", "sine64", "ripple", "spd_change", "settling"):
        assert sources[bench] == "extracted array"
    assert sources["power"] == "extracted array, logic as extracted kit cells"
    assert sources["capture"] == "schematic, logic as extracted kit cells"
    for bench in ("bootstrap", "clock", "comparator", "ring", "decap", "comparator_offset", "comparator_noise"):
        assert sources[bench] == "schematic"
    assert runs.bench_source(config, "model") == "model, weights from the extracted array"


def test_converter_is_schematic_without_the_layout_key():
    config = runs.load_config("signoff/binas.toml", ROOT)
    config.drawn = {}
    assert runs.bench_source(config, "staircase") == "schematic"
    assert runs.bench_source(config, "power") == "schematic, logic as extracted kit cells"


def test_array_configuration_draws_every_cell():
    config = runs.load_config("signoff/binas_cdac.toml", ROOT)
    assert runs.bench_source(config, "cdac_weights") == "extracted array"


def test_unknown_bench_fails():
    config = runs.load_config("signoff/binas.toml", ROOT)
    with pytest.raises(runs.RunError, match="no \\[\\[bench\\]\\] named"):
        runs.bench_source(config, "histogram")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* Deck\n.include gone.spice\n")
    with pytest.raises(runs.RunError, match="gone.spice is missing"):
        runs.deck_contents(deck, tmp_path)


def test_run_netlists_must_agree_with_the_configuration(tmp_path):
    config = runs.load_config("signoff/binas.toml", ROOT)
    folder = tmp_path / "staircase" / "tt_spd_1"
    folder.mkdir(parents=True)
    cells = folder / "cells.spice"
    cells.write_text("* The cells of bench staircase\n* binas_cdac, extracted by Magic\n.subckt binas_cdac top_p\n.ends\n")
    assert runs.check_evidence(config, "staircase", "extracted array", tmp_path) == 1
    cells.write_text("* The cells of bench staircase\n.subckt binas_cdac top_p\n.ends\n")
    with pytest.raises(runs.RunError, match="a schematic in the run"):
        runs.check_evidence(config, "staircase", "extracted array", tmp_path)
    cells.write_text("* The cells of bench staircase\n* binas_cdac, extracted by Magic\n.subckt binas_cdac top_p\n.ends\n")
    with pytest.raises(runs.RunError, match="extracted in the run"):
        runs.check_evidence(config, "staircase", "schematic", tmp_path)


def test_power_run_must_hold_the_extracted_kit_cells(tmp_path):
    config = runs.load_config("signoff/binas.toml", ROOT)
    folder = tmp_path / "power" / "tt_spd_1"
    folder.mkdir(parents=True)
    source = "extracted array, logic as extracted kit cells"
    (folder / "cells.spice").write_text("* The cells of bench power\n* binas_cdac, extracted by Magic\n.subckt binas_cdac top_p\n.ends\n")
    deck = folder / "run.sp"
    deck.write_text(".subckt binas_hd_buf_1 A VGND VNB VPB VPWR X\n.ends\n.subckt binas_logic a y vdd vss\n"
                    "xg0 a vss vss vdd vdd y binas_hd_buf_1\n.ends\n")
    assert runs.check_evidence(config, "power", source, tmp_path) == 1
    deck.write_text(".subckt binas_logic a y vdd vss\nxg0 a vss vss vdd vdd y sky130_fd_sc_hd__buf_1\n.ends\n")
    with pytest.raises(runs.RunError, match="not the extracted kit cells"):
        runs.check_evidence(config, "power", source, tmp_path)


def test_case_run_reads_rows_values_and_states(tmp_path):
    config, rows, verdict = load(tmp_path)
    assert verdict == "OPEN"
    assert [row.spec.name for row in rows] == ["step_error", "step_margin", "step_seeds", "step_model", "step_offset"]
    assert [row.state for row in rows] == ["missed", "met", "met", "not measured", "measured"]
    assert [row.source for row in rows] == ["schematic", "schematic", "schematic", "model", "schematic"]
    error = rows[0]
    assert [(item.corner, item.spd, item.value) for item in error.values][2] == ("ss_cold", 0, 1.7)
    assert [item.sample for item in rows[2].values] == [1, 2, 3]


def test_where_forms():
    item = runs.parse_where("tt, 3sigma of 30 samples")
    assert (item.corner, item.statistic) == ("tt", "3sigma")
    item = runs.parse_where("ff_hot temp=85")
    assert (item.corner, item.spd) == ("ff_hot", None)
    with pytest.raises(runs.RunError):
        runs.parse_where("tt spd=2")


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-1], "cut"),
    (lambda text: text.replace("missed on the schematic", "passed"), "status"),
    (lambda text: text.replace("step error, three seeds", "step error, four seeds"), "not in steps"),
    (lambda text: text.replace("| 18.777 | ns", "| 18.7x | ns"), "not a number"),
    (lambda text: text.replace("| LSB | ss_cold spd=0 |", "| LSB |"), "cells"),
    (lambda text: "\n".join(text.splitlines()[:4]) + "\n", "missing"),
    (lambda text: text.replace("| Row |", "| Name |"), "header"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(runs.RunError, match=message):
        load(tmp_path, table=change((CASE / "table.md").read_text()))


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-1], "cut"),
    (lambda text: text.replace("39.26", "39.2.6"), "not a number"),
    (lambda text: text.replace("39.26", "nan"), "not finite"),
    (lambda text: text.replace("tt sample 1,0.2,LSB,", "tt sample 1,0.2,"), "fields"),
    (lambda text: text.replace("step_margin,tt", "step_gap,tt"), "not in the table"),
    (lambda text: text.replace("ss_cold spd=1", "ss_cold mode=1"), "place"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step_margin")) + "\n",
     "has no value"),
])
def test_garbled_values_fail(tmp_path, change, message):
    with pytest.raises(runs.RunError, match=message):
        load(tmp_path, values=change((CASE / "values.csv").read_text()))


def test_missing_report_fails(tmp_path):
    folder = case_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(runs.RunError, match="verdict"):
        runs.load_run("steps.toml", CASE, folder)


def test_pending_needs_reasons(tmp_path):
    assert runs.read_pending(CASE / "pending") == {"steps:spec:step_model": "the model bench is not built yet",
                                                   "step_layout": "the step array is not drawn yet"}
    broken = tmp_path / "pending"
    broken.write_text("steps:spec:step_model\n")
    with pytest.raises(runs.RunError, match="without a reason"):
        runs.read_pending(broken)
