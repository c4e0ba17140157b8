import pytest

from ravagc import crossed

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "sf_lovdd_cold"
process = "sf"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_lovdd_hot_wcs"
process = "ff"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fs_lovdd_hot"
process = "fs"
vdd = 1.08
temp = 105
"""

# name, figure, bound keys
ROWS = [
    ("vga1_cmfb_pm", "vga_cmfb.vga1_cmfb_pm_deg", "min = 60", "deg"),
    ("vga_idd", "vga_idd.idd_ua", "stretch = true", "uA"),
    ("detector_pm", "det_stability.detector_pm_deg", "min = 60", "deg"),
    ("detector_error", "det_track.detector_error_mv", "stretch = true", "mV"),
    ("detector_release", "det_release.release_mv_us", "min = 15", "mV/us"),
    ("lf_dc_gain", "lf_gain.dc_gain_db", "min = 50", "dB"),
    ("servo_pm", "servo_stability.servo_pm_deg", "min = 60", "deg"),
    ("settling_up", "settling.up_us", "max = 10", "us"),
    ("regulation_low", "regulation.low_db", "min = -1\nmax = 1", "dB"),
    ("agc_pm", "agc_loop.pm_deg", "min = 45", "deg"),
    ("agc_crossover", "agc_loop.crossover_khz", "max = 250", "kHz"),
]

# Block figures with margins of 20 % or more, changed per test where a crossing must stand out
COMFORTABLE = {"vga1_cmfb_pm": 75.0, "vga_idd": 330.0, "detector_pm": 72.0, "detector_error": 4.2,
               "detector_release": 20.0, "lf_dc_gain": 60.0, "servo_pm": 75.0}
CORNERS = ["tt", "sf_lovdd_cold", "ff_lovdd_hot_wcs", "fs_lovdd_hot"]


def block_values(**changes):
    """Figures by corner; changes maps a corner to the figures that differ there."""
    return {corner: dict(COMFORTABLE, **changes.get(corner, {})) for corner in CORNERS}


def write_project(root, values_by_corner):
    lines = [CONFIG]
    benches = list(dict.fromkeys(figure.split(".")[0] for _, figure, _, _ in ROWS))
    lines += [f'[[bench]]\nname = "{bench}"\ndeck = "x.sp"\n' for bench in benches]
    lines += [f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound}\nunit = "{unit}"\n'
              for name, figure, bound, unit in ROWS]
    config = root / "crossed.toml"
    config.write_text("\n".join(lines))
    out = root / "out"
    for corner, values in values_by_corner.items():
        for bench in benches[:-3]:
            write_run(out, corner, bench, {name: values.get(name) for name, figure, _, _ in ROWS
                                           if figure.startswith(bench + ".")})
    return config, out


def write_run(out, corner, bench, values, log=""):
    folder = out / corner / bench / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{corner},{value},,schematic" for name, value in values.items() if value is not None]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    (out / corner / f"{bench}.log").write_text(log)


def fail_run(out, corner, bench, row, reason, last=""):
    log = (f"{bench} {corner}: {reason}; see run.log\n"
           f"row {row}, not measured: 1 of 1 runs gave no value: at {corner}, {reason}; see run.log\n")
    write_run(out, corner, bench, {}, log)
    if last:
        folder = out / corner / bench / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 14\n{last}\nngspice-45 done\n")


def test_block_plan_covers_every_corner(tmp_path):
    config, _ = write_project(tmp_path, block_values())
    corners, _ = crossed.read_config(config)
    plan = crossed.block_plan(corners)
    assert len(plan) == 4 * 7
    assert plan[0] == ("tt", "vga_cmfb") and plan[-1] == ("fs_lovdd_hot", "servo_stability")


@pytest.mark.parametrize("phase, gain, order", [
    (61.0, 51.0, ["ff_lovdd_hot_wcs", "sf_lovdd_cold", "fs_lovdd_hot"]),
    (61.5, 50.5, ["sf_lovdd_cold", "ff_lovdd_hot_wcs", "fs_lovdd_hot"]),
])
def test_pick_takes_the_smallest_margin(tmp_path, phase, gain, order):
    values = block_values(ff_lovdd_hot_wcs={"vga1_cmfb_pm": phase}, sf_lovdd_cold={"lf_dc_gain": gain})
    config, out = write_project(tmp_path, values)
    corners, rows = crossed.read_config(config)
    results = crossed.read_results(out, crossed.block_plan(corners), rows)
    assert [corner for corner, _ in crossed.pick(corners, rows, results)] == order


def test_failed_run_is_nearest(tmp_path):
    config, out = write_project(tmp_path, block_values(ff_lovdd_hot_wcs={"vga1_cmfb_pm": 61.0}))
    fail_run(out, "fs_lovdd_hot", "det_stability", "detector_pm", "ngspice: exit code 1")
    corners, rows = crossed.read_config(config)
    results = crossed.read_results(out, crossed.block_plan(corners), rows)
    plan = crossed.channel_plan(corners, rows, results)
    assert plan == [("fs_lovdd_hot", "settling"), ("fs_lovdd_hot", "regulation"), ("fs_lovdd_hot", "agc_loop"),
                    ("ff_lovdd_hot_wcs", "settling"), ("ff_lovdd_hot_wcs", "regulation"),
                    ("ff_lovdd_hot_wcs", "agc_loop")]


def test_record_known_markdown(tmp_path):
    values = block_values(tt={"detector_error": 4.23}, sf_lovdd_cold={"detector_error": 5.5},
                          ff_lovdd_hot_wcs={"vga1_cmfb_pm": 59.99996})
    config, out = write_project(tmp_path, values)
    fail_run(out, "fs_lovdd_hot", "det_stability", "detector_pm", "ngspice: exit code 1",
             last="loop measure failed at step 3")
    write_run(out, "fs_lovdd_hot", "settling", {"settling_up": 6.5})
    write_run(out, "fs_lovdd_hot", "agc_loop", {"agc_pm": 44.2, "agc_crossover": 120.0})
    write_run(out, "fs_lovdd_hot", "regulation", {"regulation_low": -0.31})
    write_run(out, "sf_lovdd_cold", "settling", {"settling_up": 10.25})
    write_run(out, "sf_lovdd_cold", "regulation", {"regulation_low": -1.25})
    reason = "no line 'pm_deg = number' was printed (only: crossover_khz)"
    write_run(out, "sf_lovdd_cold", "agc_loop", {"agc_crossover": 181.5},
              f"row agc_pm, not measured: 1 of 1 runs gave no value: at sf_lovdd_cold, {reason}; see run.log\n")
    markdown = tmp_path / "record.md"
    assert crossed.main(["crossed", "record", str(config), str(out), str(markdown)]) == 0
    text = markdown.read_text()

    assert text.splitlines()[0].startswith("Generated by `make crossed-corners`")
    problems = text.split("## Failures and missed needs\n\n")[1].split("\n\n")[0].splitlines()
    assert problems == [
        "- det_track at sf_lovdd_cold: detector_error_mv = 5.5 mV, need tt +-1 mV.",
        "- settling at sf_lovdd_cold: up_us = 10.25 us, need <= 10 us.",
        "- regulation at sf_lovdd_cold: low_db = -1.25 dB, need >= -1 and <= 1 dB.",
        "- agc_loop at sf_lovdd_cold: pm_deg failed (no line 'pm_deg = number' was printed (only: crossover_khz)).",
        "- vga_cmfb at ff_lovdd_hot_wcs: vga1_cmfb_pm_deg = 59.99996 deg, need >= 60 deg.",
        "- det_stability at fs_lovdd_hot: failed, no figures "
        "(ngspice: exit code 1, after 'loop measure failed at step 3').",
        "- agc_loop at fs_lovdd_hot: pm_deg = 44.2 deg, need >= 45 deg.",
    ]
    assert "\n".join([
        "| corner | vga1_cmfb_pm_deg (deg) |",
        "|---|---|",
        "| need | >= 60 |",
        "| tt | 75 |",
        "| sf_lovdd_cold | 75 |",
        "| ff_lovdd_hot_wcs | **59.99996 MISSED** |",
        "| fs_lovdd_hot | 75 |",
    ]) in text
    assert "\n".join([
        "| corner | pm_deg (deg) | crossover_khz (kHz) |",
        "|---|---|---|",
        "| need | >= 45 | <= 250 |",
        "| fs_lovdd_hot | **44.2 MISSED** | 120 |",
        "| sf_lovdd_cold | **FAILED** | 181.5 |",
    ]) in text
    assert "\n".join([
        "| corner | low_db (dB) |",
        "|---|---|",
        "| need | >= -1 and <= 1 |",
        "| fs_lovdd_hot | -0.31 |",
        "| sf_lovdd_cold | **-1.25 MISSED** |",
    ]) in text
    assert "| fs_lovdd_hot | det_stability.detector_pm_deg >= 60 | failed | failed |" in text
    assert "| sf_lovdd_cold | det_track.detector_error_mv tt +-1 | 5.5 | -27.0 % |" in text
    assert "| ff_lovdd_hot_wcs | vga_cmfb.vga1_cmfb_pm_deg >= 60 | 59.99996 | -0.0001 % |" in text
    assert "| ff_lovdd_hot_wcs | ff | 1.08 | 105 | wcs |" in text
    assert "| sf_lovdd_cold | sf | 1.08 | -40 | typical |" in text
    assert "Channel testbenches ran at fs_lovdd_hot and sf_lovdd_cold." in text


def test_missing_values_file_fails(tmp_path):
    config, out = write_project(tmp_path, block_values())
    (out / "sf_lovdd_cold" / "lf_gain" / "spec" / "values.csv").unlink()
    assert crossed.main(["crossed", "channel", str(config), str(out)]) == 1


@pytest.mark.parametrize("content", [
    "row,where,value,unit,netlist\nlf_dc_gain,sf_lovdd_cold,fifty,dB,schematic\n",
    "row,where,value,unit,netlist\nlf_dc_gain,sf_lovdd_cold,nan,dB,schematic\n",
    "row,where,value,unit,netlist\nlf_dc_gain,tt,55,dB,schematic\n",
    "row,where,value,unit,netlist\nlf_gain_db,sf_lovdd_cold,55,dB,schematic\n",
    "row,where,value\nlf_dc_gain,sf_lovdd_cold,55\n",
    "",
])
def test_garbled_values_file_fails(tmp_path, content):
    config, out = write_project(tmp_path, block_values())
    (out / "sf_lovdd_cold" / "lf_gain" / "spec" / "values.csv").write_text(content)
    assert crossed.main(["crossed", "record", str(config), str(out), str(tmp_path / "record.md")]) == 1
    assert not (tmp_path / "record.md").exists()


def test_shown_value_never_rounds_into_a_pass():
    row = crossed.Row("pm", "vga_cmfb", "pm_deg", "deg", "", 60, None)
    assert crossed.judge(row, crossed.Result(59.99996), None) == ("**59.99996 MISSED**", True)
    assert crossed.judge(row, crossed.Result(60.00004), None) == ("60", False)
    high = crossed.Row("up", "settling", "up_us", "us", "", None, 10)
    assert crossed.judge(high, crossed.Result(10.00002), None) == ("**10.00002 MISSED**", True)
