import pytest

from ravagc import record


def write_values(path, values, row="regulation_mismatch"):
    lines = ["row,where,value,unit,netlist", "function,tt,0.1,dB,schematic"]
    lines += [f"{row},tt sample {index},{value},dB,schematic" for index, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")


def test_record_counts_seeds_outside_the_window(tmp_path):
    values = [0.2] * 28 + [1.3, -1.1]
    write_values(tmp_path / "values.csv", values)
    assert record.main(["record", str(tmp_path / "values.csv"), str(tmp_path / "out.txt")]) == 0
    text = (tmp_path / "out.txt").read_text()
    assert "outside +-1 dB: 2 of 30 (tt sample 29, tt sample 30)" in text
    assert "lowest -1.100 dB, highest +1.300 dB" in text
    assert text.index("tt sample 2 ") < text.index("tt sample 10 ")


def test_record_short_run_fails(tmp_path):
    write_values(tmp_path / "values.csv", [0.0] * 29)
    assert record.main(["record", str(tmp_path / "values.csv"), str(tmp_path / "out.txt")]) == 1


def test_record_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [0.0] * 29 + ["nan-ish"])
    assert record.main(["record", str(tmp_path / "values.csv"), str(tmp_path / "out.txt")]) == 1


def test_record_missing_file_fails(tmp_path):
    assert record.main(["record", str(tmp_path / "absent.csv"), str(tmp_path / "out.txt")]) == 1
