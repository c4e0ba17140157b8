import pytest

from ravagc import datasheet
from ravagc.results import ResultsError

ROWS = [
    ("function", "function.out_db", -1, 1, "dB"),
    ("regulation_mismatch", "function.out_db", -1, 1, "dB"),
    ("gain_range", "gain_range.range_db", 26, None, "dB"),
    ("model_agreement", "model.agreement_db", None, 0.5, "dB"),
]
PARAMETERS = [
    ("Settled output", "80 mVpp in", ["function", "regulation_mismatch"], "transistors"),
    ("Gain range", "test mode", ["gain_range"], "transistors"),
    ("Model agreement", "", ["model_agreement"], "model"),
]


def table(monkeypatch, values, pending=()):
    monkeypatch.setattr(datasheet, "PARAMETERS", PARAMETERS)
    text = datasheet.characteristics(ROWS, values, set(pending), "run of test")
    return {line.split("|")[1].strip(): line.split("|")[2:-1] for line in text.splitlines()[4:]}


def test_min_typ_max_over_corners_and_seeds_in_either_order(monkeypatch):
    corners = [("ss_hot", 0.07, "s"), ("tt", 0.002, "s")]
    seeds = [("tt sample 3", -0.37, "s"), ("tt sample 1", 0.3, "s")]
    gains = [("tt", 38.7, "s"), ("ss_hot", 36.6, "s")]
    for flip in (False, True):
        order = (lambda runs: runs[::-1]) if flip else (lambda runs: runs)
        cells = table(monkeypatch, {"function": order(corners), "regulation_mismatch": order(seeds),
                                    "gain_range": order(gains)}, pending=["model_agreement"])
        low, typ, high = (cell.strip() for cell in cells["Settled output"][1:4])
        assert (low, typ, high) == ("-0.37", "0.002", "0.3")
        assert cells["Settled output"][6].strip() == "2 corners, 2 seeds at tt"
        assert [cell.strip() for cell in cells["Gain range"][1:5]] == ["36.6", "38.7", "38.7", "at least 26"]
        assert "not built" in cells["Model agreement"][2]


def test_no_typical_without_a_nominal_tt_run(monkeypatch):
    cells = table(monkeypatch, {"function": [("ff_hot", -0.05, "s")],
                                "regulation_mismatch": [("tt sample 2", 0.1, "s")],
                                "gain_range": [("tt", 38, "s")], "model_agreement": [("tt", 0.12, "s")]})
    assert cells["Settled output"][2].strip() == ""
    assert [cell.strip() for cell in cells["Model agreement"][1:4]] == ["", "0.12", ""]


def test_a_row_without_values_must_be_pending(monkeypatch):
    with pytest.raises(ResultsError, match="gain_range"):
        table(monkeypatch, {"function": [("tt", 0, "s")], "regulation_mismatch": [("tt sample 1", 0, "s")]},
              pending=["model_agreement"])


def test_an_unknown_row_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "PARAMETERS", [("Noise", "", ["noise"], "x")])
    with pytest.raises(ResultsError, match="noise"):
        datasheet.characteristics(ROWS, {}, set(), "run")


def test_section_is_replaced_between_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nMore.\n")
    datasheet.replace_section(sheet, "new table")
    assert sheet.read_text() == f"# Sheet\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nMore.\n"


def test_missing_or_misordered_markers_fail(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{datasheet.END}\n{datasheet.BEGIN}\n")
    with pytest.raises(ResultsError, match="markers|line"):
        datasheet.replace_section(sheet, "x")
    sheet.write_text("no markers\n")
    with pytest.raises(ResultsError):
        datasheet.replace_section(sheet, "x")
    with pytest.raises(ResultsError):
        datasheet.replace_section(tmp_path / "absent.md", "x")


def test_the_project_table_names_only_rows_that_exist():
    rows = {name for name, *_ in datasheet.read_rows("signoff/ravagc.toml")}
    for _, _, names, _ in datasheet.PARAMETERS:
        assert set(names) <= rows


def test_a_single_run_is_typical_only(monkeypatch):
    parameters = PARAMETERS[:2] + [("Logic", "", ["model_agreement"], datasheet.ICARUS)]
    monkeypatch.setattr(datasheet, "PARAMETERS", parameters)
    text = datasheet.characteristics(ROWS, {"function": [("tt", 0.01, "s")],
                                            "regulation_mismatch": [("tt sample 1", 0.2, "s")],
                                            "gain_range": [("tt", 38.7, "s")],
                                            "model_agreement": [("tt", 0.0, "s")]}, set(), "run")
    cells = {line.split("|")[1].strip(): line.split("|")[2:-1] for line in text.splitlines()[4:]}
    assert [cell.strip() for cell in cells["Gain range"][1:4]] == ["", "38.7", ""]
    assert cells["Gain range"][6].strip() == "1 corner"
    assert [cell.strip() for cell in cells["Settled output"][1:4]] == ["0.01", "0.01", "0.2"]
    assert cells["Logic"][6].strip() == datasheet.ONE_RUN


def test_seeds_at_two_corners_are_counted_per_corner():
    wheres = ["tt", "ss_cold", "tt sample 1", "tt sample 2", "ss_cold sample 1", "ss_cold sample 2"]
    assert datasheet.runs_text(wheres) == "2 corners, 2 seeds at ss_cold and tt"
    assert datasheet.runs_text(wheres[::-1]) == "2 corners, 2 seeds at ss_cold and tt"
    assert datasheet.runs_text(["tt sample 1", "ss_cold sample 1", "ss_cold sample 2"]) == (
        "2 seeds at ss_cold, 1 seed at tt")
