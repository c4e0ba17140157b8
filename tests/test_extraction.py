import pytest

from ravagc.extraction import (ExtractionError, check_connected, merge_fingers, move_body_capacitance,
                               number, read_extraction, reduce_capacitors, resistor_bodies, write_netlist)

MAGIC = """* NGSPICE file created from vga_flat.ext - technology: ihp-sg13g2

.subckt vga_flat
X0 rd.R2_0 INP OUTN VSS sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u
+ w=8u l=0.5u
X1 OUTN INP rd.R2_0 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u
X3 rl.R1_0 rl.R2_3 VSS rsil l=38.13u w=1u
C0 OUTN VSS 15.7168f $ **FLOATING
C1 OUTN OUTP 0.2f
.ends
"""


def test_number_scales():
    assert number("2.72p") == pytest.approx(2.72e-12)
    assert number("16.68u") == pytest.approx(16.68e-6)
    assert number("15.7f") == pytest.approx(15.7e-15)
    assert number("3") == 3.0
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(ExtractionError):
        number("twelve")


def test_read_joins_continuations_and_drops_comments():
    devices, capacitors = read_extraction(MAGIC, "vga")
    assert len(devices) == 4
    assert devices[0][0] == ["rd_R2_0", "INP", "OUTN", "VSS"]
    assert devices[0][2]["l"] == "0.5u"
    assert devices[3][1] == "rsil"
    assert capacitors == [("OUTN", "VSS", pytest.approx(15.7168e-15)), ("OUTN", "OUTP", pytest.approx(0.2e-15))]


@pytest.mark.parametrize("text", ["", ".subckt other\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n",
                                  ".subckt vga_flat\nC0 a b\n.ends\n", ".subckt vga_flat\nR0 a b 10\n.ends\n",
                                  ".subckt vga_flat\nC0 a b 1f\n.ends\n"])
def test_read_garbled_fails(text):
    with pytest.raises(ExtractionError):
        read_extraction(text, "vga")


def test_fingers_in_either_orientation_merge_with_their_own_junctions():
    devices, _ = read_extraction(MAGIC, "vga")
    merged = merge_fingers(devices)
    mos = [device for device in merged if device[1] == "sg13_lv_nmos"]
    assert len(mos) == 1
    nodes, _, params = mos[0]
    assert nodes == ["rd_R2_0", "INP", "OUTN", "VSS"]
    assert params["m"] == "2"
    assert (params["w"], params["l"]) == ("8u", "0.5u")
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("2.72p", "1.52p", "16.68u", "8.38u")
    assert [device[1] for device in merged if device[1] != "sg13_lv_nmos"] == ["rsil"]


def test_unlike_fingers_stay_apart():
    devices = [(["d", "g", "s", "b"], "sg13_lv_pmos", {"w": "8u", "l": "0.5u", "ad": "1p", "as": "2p", "pd": "1u", "ps": "2u"}),
               (["d", "g", "s", "b"], "sg13_lv_pmos", {"w": "4u", "l": "0.5u", "ad": "1p", "as": "2p", "pd": "1u", "ps": "2u"}),
               (["d", "g", "s", "b"], "sg13_lv_pmos", {"w": "8u", "l": "1u", "ad": "1p", "as": "2p", "pd": "1u", "ps": "2u"})]
    assert sorted(params["m"] for _, _, params in merge_fingers(devices)) == ["1", "1", "1"]


def test_small_couplings_go_to_ground_at_both_ends():
    reduced = reduce_capacitors([("a", "b", 0.2e-15), ("a", "VSS", 1e-15), ("b", "a", 0.1e-15),
                                 ("a", "c", 2e-15), ("c", "c", 5e-15), ("c", "VSS", 0.0)])
    assert reduced == [("VSS", "a", pytest.approx(1.3e-15)), ("VSS", "b", pytest.approx(0.3e-15)),
                       ("a", "c", pytest.approx(2e-15))]
    before = 0.2e-15 * 2 + 1e-15 + 0.1e-15 * 2 + 2e-15 * 2
    after = sum(farads * (1 if "VSS" in (a, b) else 2) for a, b, farads in reduced)
    assert after == pytest.approx(before)


def test_negative_capacitor_fails():
    with pytest.raises(ExtractionError):
        reduce_capacitors([("a", "b", -1e-15)])


def test_netlist_needs_every_port():
    devices = [(["OUTN", "INP", "S1", "VSS"], "sg13_lv_nmos", {"w": "8u", "l": "0.5u", "m": "2"})]
    text = write_netlist("vga", ["INP", "OUTN", "VSS"], devices, [])
    assert ".subckt vga INP OUTN VSS" in text
    assert "X0 OUTN INP S1 VSS sg13_lv_nmos w=8u l=0.5u m=2" in text
    with pytest.raises(ExtractionError):
        write_netlist("vga", ["INP", "OUTP"], devices, [])


EXT = """tech ihp-sg13g2
parameters rsil w=w l=l
node "a_18_10387#" 267 3994 18 10387 nres 0 0 0 0
device rsubckt rsil 18 10387 19 10388 w=200 l=7626 "VSS" "a_18_10387#" 0 0 "rl.R1_16" 200 14000,540 "rl.R2_15" 200 14000,540
device rsubckt rsil -218 10387 -217 10388 w=200 l=7626 "VSS" "a_n218_10387#" 0 0 "rl.R1_12" 200 14000,540 "rl.R2_15" 200 14000,540
device msubcircuit sg13_lv_nmos 0 0 1 1 "VSS" "INP" 0 0 "OUTN" 100 0 "rd.R2_0" 100 0
"""


def test_resistor_bodies_from_the_ext_file():
    bodies = resistor_bodies(EXT)
    assert bodies == {"a_18_10387_": ("rl_R1_16", "rl_R2_15"), "a_n218_10387_": ("rl_R1_12", "rl_R2_15")}
    with pytest.raises(ExtractionError, match="named terminals"):
        resistor_bodies('device rsubckt rsil 0 0 1 1 w=1 l=2 "VSS" "a_0_0#" "rl.R1_0"\n')


def test_body_capacitance_goes_half_to_each_end():
    bodies = resistor_bodies(EXT)
    moved = reduce_capacitors(move_body_capacitance(
        [("VSS", "a_18_10387_", 4e-15), ("a_18_10387_", "a_n218_10387_", 2.8e-15), ("OUTN", "VSS", 1e-15)], bodies))
    caps = {(a, b): farads for a, b, farads in moved}
    # 4 fF to VSS in halves; the 2.8 fF coupling in quarters between the four ends
    assert caps[("VSS", "rl_R1_16")] == pytest.approx(2e-15)
    assert caps[("VSS", "rl_R2_15")] == pytest.approx(2e-15)
    assert caps[("rl_R1_12", "rl_R1_16")] == pytest.approx(0.7e-15)
    assert caps[("rl_R1_12", "rl_R2_15")] == pytest.approx(0.7e-15)
    assert caps[("rl_R1_16", "rl_R2_15")] == pytest.approx(0.7e-15)
    assert caps[("OUTN", "VSS")] == pytest.approx(1e-15)
    # the quarter between the shared end rl.R2_15 and itself is dropped
    assert sum(caps.values()) == pytest.approx(4e-15 + 1e-15 + 3 * 0.7e-15)
    assert not any("10387" in name for pair in caps for name in pair)


def test_a_node_with_only_capacitors_fails():
    devices, capacitors = read_extraction(MAGIC, "vga")
    check_connected(devices, capacitors, ["OUTP"])
    with pytest.raises(ExtractionError, match="a_18_10387_"):
        check_connected(devices, capacitors + [("a_18_10387_", "VSS", 4e-15)], ["OUTP"])
