import pytest

from sartools.extracted_caps import NetlistError, main, read_capacitors, read_plates, summarise

NETLIST = """* small extraction
.subckt dac_half top lsb bl0 bm4 vss
X1 lsb bl0 cap_cmim w=4u l=4u
X2 top bm4 cap_cmim w=4u l=4u
X3 lsb top cap_cmim w=4.385u l=4.385u
C0 top vss 10f
C1 vss top 2.5f
C2 bm4 top 1.25e-15
C3 lsb vss 3f
C4 lsb bl0 0.75f
C5 lsb top 0.2f
C6 top lsb 0.05f
C7 bm4 vss 7f
+
.ends
"""


def figures(text=NETLIST):
    return summarise(read_capacitors(text, "dac_half"), read_plates(text, "dac_half", "lsb"))


def test_known_answer():
    print("checking the sums of a small netlist")
    result = figures()
    assert result["top_ff"] == pytest.approx(10 + 2.5 + 1.25 + 0.2 + 0.05)
    assert result["coupling_ff"] == pytest.approx(0.25)
    assert result["cp_lsb_ff"] == pytest.approx(3.0)
    assert result["lsb_array_ff"] == pytest.approx(0.75)


def test_both_orders_of_a_pair_add_up():
    print("checking that lsb-top and top-lsb both count")
    one_way = NETLIST.replace("C6 top lsb 0.05f", "C6 lsb top 0.05f")
    assert figures(one_way)["coupling_ff"] == pytest.approx(figures()["coupling_ff"])


def test_top_and_lsb_are_not_swapped():
    print("checking that the LSB node is not read as the top plate")
    result = figures()
    assert result["top_ff"] > 3 * result["cp_lsb_ff"]


def test_bridge_plate_is_not_an_own_plate():
    print("checking that the bridge's top plate stays coupling")
    assert "top" in read_plates(NETLIST, "dac_half", "lsb")
    assert figures()["lsb_array_ff"] == pytest.approx(0.75)


def test_units_are_read():
    print("checking SPICE units")
    assert read_capacitors(".subckt dac_half a b\nC1 a b 2p\n.ends\n", "dac_half")[0][2] == pytest.approx(2e-12)
    assert read_capacitors(".subckt dac_half a b\nC1 a b c=3e-15\n.ends\n", "dac_half")[0][2] == pytest.approx(3e-15)


def test_garbled_value_fails():
    print("checking a garbled capacitor")
    with pytest.raises(NetlistError):
        read_capacitors(".subckt dac_half top lsb\nC1 top lsb ?f\n.ends\n", "dac_half")


def test_missing_cell_and_nets_fail():
    print("checking a netlist without the cell or its nets")
    with pytest.raises(NetlistError):
        read_capacitors(NETLIST, "other")
    with pytest.raises(NetlistError):
        summarise([("a", "b", 1e-15)], set())


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing netlist")
    assert main([str(tmp_path / "absent.spice")]) == 2


def test_over_budget_fails(tmp_path):
    print("checking the exit status against the budgets")
    path = tmp_path / "net.spice"
    path.write_text(NETLIST)
    assert main([str(path)]) == 0
    path.write_text(NETLIST.replace("C3 lsb vss 3f", "C3 lsb vss 8f"))
    assert main([str(path)]) == 1
    path.write_text(NETLIST.replace("C5 lsb top 0.2f", "C5 lsb top 0.5f"))
    assert main([str(path)]) == 1
