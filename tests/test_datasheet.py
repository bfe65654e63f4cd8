import struct
import zlib
from pathlib import Path

import pytest

from binas import datasheet, runs
from test_runs import CASE, case_run

LABEL = "case run of the tests"


def rows_of(tmp_path):
    return runs.load_run("steps.toml", CASE, case_run(tmp_path))


def png(chunks):
    """A one-pixel PNG with the given text chunks."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    text = b"".join(chunk(b"tEXt", key.encode() + b"\0" + value.encode()) for key, value in chunks.items())
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + text
            + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))


@pytest.mark.parametrize("value, text", [
    (0.0, "0"), (6.52632e-05, "< 0.001"), (-4e-4, "> -0.001"), (214.283, "214"), (10.0, "10"),
    (1024.0, "1024"), (-10.781572, "-10.8"), (0.019409, "0.0194"), (2.017024, "2.02"), (1234.5, "1234"),
])
def test_numbers(value, text):
    assert datasheet.number(value) == text


def test_worst_seed_follows_the_limit_in_both_orders(tmp_path):
    _, rows, _ = rows_of(tmp_path)
    seeds = rows[2]
    assert datasheet.cell(seeds, "tt") == "0.8 worst of 3"
    seeds.values.reverse()
    assert datasheet.cell(seeds, "tt") == "0.8 worst of 3"
    low = runs.Spec("low", "low", "steps.margin_ns", minimum=15)
    assert datasheet.worst(low, [18.0, 16.0, 40.0]) == 16.0
    assert datasheet.worst(low, [40.0, 16.0, 18.0]) == 16.0
    high = runs.Spec("high", "high", "steps.error_lsb", maximum=1.5)
    assert datasheet.worst(high, [0.2, 0.9, 0.1]) == 0.9
    assert datasheet.worst(high, [0.1, 0.9, 0.2]) == 0.9


def test_fast_mode_comes_first(tmp_path):
    _, rows, _ = rows_of(tmp_path)
    assert datasheet.cell(rows[0], "tt") == "0.2, 0.1"
    assert datasheet.cell(rows[0], "ss_cold") == "0.3, 1.7"
    assert datasheet.cell(rows[1], "ss_cold") == "18.8"
    assert datasheet.cell(rows[3], "tt") == ""


def test_three_sigma_range():
    spec = runs.Spec("offset", "offset", "comparator_offset.offset_mv", maximum=15)
    items = [runs.Value("tt", statistic="3sigma", value=11.458), runs.Value("tt", statistic="3sigma", value=-10.78)]
    assert datasheet.group(spec, items) == "-10.8 to 11.5"


def test_repeated_place_without_samples_fails():
    spec = runs.Spec("twice", "twice", "steps.error_lsb", maximum=1.5)
    with pytest.raises(runs.RunError, match="without sample numbers"):
        datasheet.group(spec, [runs.Value("tt", value=0.1), runs.Value("tt", value=0.2)])


def test_open_rows_take_their_reasons(tmp_path):
    loaded = [rows_of(tmp_path)]
    found, unlisted = datasheet.open_rows(loaded, runs.read_pending(CASE / "pending"))
    assert found == ["| step_error | 1.7 LSB at ss_cold spd=0 | not in signoff/pending |",
                     "| step_model | not measured | the model bench is not built yet |"]
    assert unlisted == ["steps:spec:step_error"]


def test_open_parts_are_the_keys_that_signoff_does_not_read():
    pending = runs.read_pending(CASE / "pending")
    assert datasheet.open_parts(pending) == ["| step_layout | the step array is not drawn yet |"]


def setup_row(minimum=0.2):
    spec = runs.Spec("data_setup", "data settled before done", "steps.setup_ns", minimum=minimum, unit="ns")
    return runs.Row(spec, f"at least {minimum}", "0.5", "tt", "met", [runs.Value("tt", value=0.5)], "schematic")


def rows_with_claims(tmp_path, gain=None, setup=None):
    """The case run with the rows that the datasheet's opening and Timing section quote."""
    config, rows, verdict = rows_of(tmp_path)
    return config, rows + [setup or setup_row(), *(gain or gain_rows())], verdict


def test_render_names_the_run_corners_and_sources(tmp_path):
    loaded = [rows_with_claims(tmp_path)]
    (tmp_path / "sine64.png").write_bytes(png({"Source": "another run"}))
    (tmp_path / "staircase.png").write_bytes(png({"Source": LABEL}))
    text, _ = datasheet.render(LABEL, loaded, runs.read_pending(CASE / "pending"), tmp_path)
    assert f"one sign-off run: {LABEL}." in text
    assert "Configuration steps ended in SIGNOFF OPEN." in text
    assert "| Row | Description | Limit | ss_cold | tt | Source | Bench | Status |" in text
    assert "| step_error | Step error, both modes | at most 1.5 LSB | 0.3, 1.7 | 0.2, 0.1 | schematic | steps | missed |" in text
    assert "| step_model | Model SNDR | at least 55 dB |  |  | model | model | open |" in text
    assert "| step_layout | the step array is not drawn yet |" in text
    assert "(drawn from another run, not from the run above)" in text
    assert "Not drawn from this run: model_spectrum.png, model_linearity.png." in text
    assert "Size the capture register for the row's limit of 0.2 ns." in text
    assert "codes 0 and\n1023 are reached before +-0.8 V." in text
    assert text.endswith("\n") and not text.endswith("\n\n")


def test_render_quotes_the_setup_limit_of_the_run(tmp_path):
    loaded = [rows_with_claims(tmp_path, setup=setup_row(0.3))]
    text, _ = datasheet.render(LABEL, loaded, {}, tmp_path)
    assert "Size the capture register for the row's limit of 0.3 ns." in text


def test_render_fails_without_the_rows_that_it_quotes(tmp_path):
    with pytest.raises(runs.RunError, match="no such row"):
        datasheet.render(LABEL, [rows_of(tmp_path)], {}, tmp_path)


def test_render_fails_on_a_gain_error_that_is_not_positive(tmp_path):
    gain = gain_rows()
    gain[1].values[1].value = -0.4
    with pytest.raises(runs.RunError, match="1 of 2 figures are not positive"):
        datasheet.render(LABEL, [rows_with_claims(tmp_path, gain=gain)], {}, tmp_path)


def test_png_text_and_bad_png(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(png({"Source": LABEL, "Software": "binas/plots.py"}))
    assert datasheet.png_text(path) == {"Source": LABEL, "Software": "binas/plots.py"}
    path.write_bytes(b"GIF89a")
    with pytest.raises(runs.RunError, match="not a PNG"):
        datasheet.png_text(path)


def test_main_refuses_an_empty_label(tmp_path):
    assert datasheet.main(["--run", " ", "--signoff", str(tmp_path), "--out", str(tmp_path / "sheet.md")]) == 2


def test_main_fails_on_a_missing_run(tmp_path):
    assert datasheet.main(["--run", LABEL, "--signoff", str(tmp_path / "build" / "signoff"),
                           "--project", str(Path(__file__).resolve().parent.parent),
                           "--out", str(tmp_path / "sheet.md")]) == 1
    assert not (tmp_path / "sheet.md").exists()


def test_readme_results_section_is_replaced_up_to_the_next_heading(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Binas\n\nIntro.\n\n## Results\n\nOld table.\n\n## Using it\n\nSteps.\n")
    text = datasheet.replace_results(readme, "## Results\n\nNew table.\n")
    assert text == "# Binas\n\nIntro.\n\n## Results\n\nNew table.\n\n## Using it\n\nSteps.\n"


def test_readme_without_a_results_section_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Binas\n\n## Using it\n")
    with pytest.raises(runs.RunError):
        datasheet.replace_results(readme, "## Results\n")


def gain_rows(with_donor=True):
    """The model's gain_error row and the staircase's row that lends it its figures."""
    model = runs.Row(runs.Spec("gain_error", "untrimmed gain error, reported only", "model.gain_error_pct",
                               unit="%", stretch=True, locked=True), "", "2.4", "ff_hot", "measured",
                     [runs.Value("tt", statistic="3sigma", value=1.99), runs.Value("tt", statistic="3sigma", value=2.05)],
                     "model, weights from the extracted array")
    staircase = runs.Row(runs.Spec("gain_error_staircase", "staircase gain error", "staircase.gain_error_pct",
                                   unit="%", stretch=True), "", "5.9", "tt spd=1", "measured",
                         [runs.Value("tt", spd=1, value=5.91), runs.Value("tt", spd=0, value=5.12)], "extracted array")
    return [model, staircase] if with_donor else [model]


def gain_config():
    return runs.Config("binas", Path("."), [], {}, {}, [{"name": "tt", "vdd": 1.8}])


def test_gain_error_takes_the_staircase_figures_and_prints_them_once():
    lines = datasheet.row_table(gain_config(), gain_rows(), {})
    assert lines[2:] == ["| gain_error | Untrimmed gain error, reported only: the DC staircase's offset and gain fit "
                         "| reported, % | 5.91, 5.12 | extracted array | staircase | measured (stretch) |"]


def test_gain_error_without_its_staircase_row_fails():
    with pytest.raises(runs.RunError, match="gain_error_staircase, which the run lacks"):
        datasheet.row_table(gain_config(), gain_rows(with_donor=False), {})


def test_power_rows_say_how_the_pins_count():
    spec = runs.Spec("power_fast", "supply plus reference power, fast mode at 10 MS/s", "power.power_uw",
                     maximum=300, unit="uW", locked=True)
    row = runs.Row(spec, "at most 300", "264", "tt spd=1", "met", [runs.Value("tt", spd=1, value=263.6)],
                   "extracted array, logic as extracted kit cells")
    line = datasheet.row_table(gain_config(), [row], {})[2]
    assert ("| power_fast | Supply plus reference power, fast mode at 10 MS/s: the sum over VDD, VREFP, VREFN and "
            "VCM of each pin's \\|V\\*I\\|, averaged over whole conversions (the magnitude of each pin's average) | "
            "at most 300 uW | 264 |") in line


def test_cell_text_escapes_pipes_and_asterisks():
    assert datasheet.markdown("|V*I| and a\\b") == "\\|V\\*I\\| and a\\\\b"
