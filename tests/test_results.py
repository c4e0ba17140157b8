import pytest

from ravagc import results

CONFIG = """
include = "signoff/limits.toml"
[[cell]]
name = "vga"
layout = "build/layout/vga.gds"
extracted = "build/layout/vga.extracted.spice"
[[cell]]
name = "bias"
layout = "build/layout/bias.gds"
[[spec]]
name = "own"
figure = "bench.own"
max = 10
unit = "us"
[[bench]]
name = "logic"
command = "python3 -m logic"
no_corners = "runs once"
[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
"""
LIMITS = """
[[spec]]
name = "window"
figure = "bench.window"
min = -1
max = 1
unit = "dB"
[[spec]]
name = "floor"
figure = "bench.floor"
min = 26
unit = "dB"
[[spec]]
name = "later"
figure = "model.later"
max = 0.5
"""


def write(tmp_path, values, pending="ravagc:spec:later   comes later\nravagc:spec:logic_bench  later\n"):
    (tmp_path / "signoff").mkdir(parents=True)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "project.toml"
    config.write_text(CONFIG)
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    listing = tmp_path / "pending"
    listing.write_text(pending)
    return config, csv, listing


def lines(tmp_path, values, **kwargs):
    config, csv, listing = write(tmp_path, values, **kwargs)
    rows = results.read_rows(config)
    text = results.table(rows, results.read_values(csv), results.read_pending(listing),
                         results.read_extracted(config), results.read_unsimulated(config))
    return {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}


def test_worst_of_a_window_is_the_nearer_bound_in_either_order(tmp_path):
    first = lines(tmp_path / "a", ["window,tt,0.5,dB,schematic", "window,ff_hot,-0.9,dB,schematic",
                                   "floor,tt,30,dB,extracted", "own,tt,3,us,extracted"])
    second = lines(tmp_path / "b", ["window,ff_hot,-0.9,dB,schematic", "window,tt,0.5,dB,schematic",
                                    "floor,tt,30,dB,extracted", "own,tt,3,us,extracted"])
    for table in (first, second):
        assert "| -0.9 (ff_hot) | -0.9 to 0.5 |" in table["window"]
        assert "| -1 to 1 |" in table["window"]


def test_one_sided_rows_and_a_miss(tmp_path):
    table = lines(tmp_path, ["floor,ss_hot,27,dB,extracted", "floor,tt,38.7,dB,extracted",
                             "own,tt,3,us,schematic", "own,tt sample 4,12.5,us,schematic",
                             "own,tt sample 2,10.2,us,schematic", "window,tt,0,dB,schematic"])
    assert "| at least 26 | 27 (ss_hot) |" in table["floor"]
    assert table["floor"].endswith("| dB | vga |")
    assert table["later"].split("|")[-2].strip() == ""
    # past the limit, the furthest past is the worst
    assert "| 12.5 (tt sample 4) | 3 to 12.5 |" in table["own"]
    assert "not built" in table["later"]


def test_a_row_without_values_must_be_pending(tmp_path):
    with pytest.raises(results.ResultsError, match="floor"):
        lines(tmp_path, ["window,tt,0,dB,schematic", "own,tt,3,us,schematic"])


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="unreadable"):
        lines(tmp_path / "a", ["window,tt,n/a,dB,schematic"])
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "nothing.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("name,value\nwindow,0\n")
    with pytest.raises(results.ResultsError, match="not a values table"):
        results.read_values(bad)
    assert results.main(["results", str(tmp_path / "none.toml"), str(bad), str(bad)]) == 1


def test_a_bench_without_transistors_names_no_extracted_cell(tmp_path):
    table = lines(tmp_path, ["window,tt,0,dB,schematic", "floor,tt,30,dB,schematic", "own,tt,3,us,schematic",
                             "logic_bench,tt,0,,configured"], pending="ravagc:spec:later   comes later\n")
    assert table["logic_bench"].endswith("| no transistors |")
    assert table["own"].endswith("| vga |")
