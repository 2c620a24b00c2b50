import pytest

from sartools.extracted_caps import (NetlistError, group_weights, main, read_capacitors, read_plates, summarise,
                                     worst_group)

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


def weights(top_by_net, lsb_by_net):
    return {row["net"]: row for row in group_weights({"top_by_net": top_by_net, "lsb_by_net": lsb_by_net})}


def test_group_weights_known_answer():
    print("checking the group weights against a hand calculation")
    rows = weights({"bm4": 16 * 0.5, "bm3": 8 * 0.5, "bm2": 4 * 0.5, "bm1": 2 * 0.5 + 0.246, "bm0": 0.5},
                   {"bl3": 8 * 0.4, "bl2": 4 * 0.4, "bl1": 2 * 0.4, "bl0": 0.4 + 2.46, "bd": 0.4})
    # 0.246 fF on the top plate is 0.16 LSB, shared out over 31 units
    assert rows["bm1"]["deviation_lsb"] == pytest.approx(0.16 * 29 / 31)
    assert rows["bm4"]["deviation_lsb"] == pytest.approx(-0.16 * 16 / 31)
    # 2.46 fF on the LSB node is 0.1 LSB, shared out over the 15 converting units
    assert rows["bl0"]["deviation_lsb"] == pytest.approx(0.1 * 14 / 15)
    assert rows["bl3"]["deviation_lsb"] == pytest.approx(-0.1 * 8 / 15)
    assert rows["bd"]["deviation_lsb"] == pytest.approx(-0.1 / 15)
    assert rows["bm1"]["top_ff"] == pytest.approx(1.246)


def test_lsb_group_on_the_top_plate_counts_at_msb_worth():
    print("checking that an LSB group's coupling to the top plate counts 16 times")
    rows = weights({"bl0": 0.123}, {})
    assert rows["bl0"]["deviation_lsb"] == pytest.approx(0.123 * 16 / 24.6 * 14 / 15)


def test_dummy_stays_out_of_the_common_share():
    print("checking that the LSB dummy is judged against the converting groups")
    rows = weights({}, {"bl3": 8 * 0.4, "bl2": 4 * 0.4, "bl1": 2 * 0.4, "bl0": 0.4, "bd": 0.4 + 2.46})
    assert rows["bd"]["deviation_lsb"] == pytest.approx(0.1)
    assert rows["bl3"]["deviation_lsb"] == pytest.approx(0.0)
    rows = weights({}, {"bl3": 8 * 0.4, "bl2": 4 * 0.4, "bl1": 2 * 0.4, "bl0": 0.4, "bd": 0.4 - 2.46})
    assert rows["bd"]["deviation_lsb"] == pytest.approx(-0.1)


def test_worst_group_in_either_order():
    print("checking that the worst group does not depend on the order")
    high = {"net": "bm1", "deviation_lsb": 0.4}
    low = {"net": "bm4", "deviation_lsb": -0.6}
    small = {"net": "bl3", "deviation_lsb": 0.1}
    assert worst_group([high, low, small])["net"] == "bm4"
    assert worst_group([small, low, high])["net"] == "bm4"
    assert worst_group([high, small])["net"] == "bm1"
    assert worst_group([small, high])["net"] == "bm1"


def test_uneven_coupling_fails(tmp_path, capsys):
    print("checking the exit status against the weight budget")
    path = tmp_path / "net.spice"
    uneven = NETLIST.replace("X2 top bm4 cap_cmim w=4u l=4u", "X2 top bm4 cap_cmim w=4u l=4u\nX4 top bm0 cap_cmim w=4u l=4u\nC8 bm0 top 0.6f")
    path.write_text(uneven)
    assert main([str(path)]) == 1
    assert "worst group weight" in capsys.readouterr().out
    path.write_text(uneven.replace("C8 bm0 top 0.6f", "C8 bm0 top 0.01f"))
    assert main([str(path)]) == 0


def test_garbled_netlist_fails(tmp_path, capsys):
    print("checking that a garbled netlist gives no verdict")
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace("C2 bm4 top 1.25e-15", "C2 bm4 top 1.25x-15"))
    assert main([str(path)]) == 2
    assert "worst group weight" not in capsys.readouterr().out


def test_weight_miss_passes_only_when_listed(tmp_path):
    print("checking that a weight miss needs its pending row")
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace("X2 top bm4 cap_cmim w=4u l=4u", "X2 top bm4 cap_cmim w=4u l=4u\nX4 top bm0 cap_cmim w=4u l=4u\nC8 bm0 top 0.6f"))
    pending = tmp_path / "pending"
    pending.write_text("other_row    a reason\n")
    assert main([str(path), "--pending", str(pending)]) == 1
    pending.write_text("other_row    a reason\ndac_weight_matching    the reason\n")
    assert main([str(path), "--pending", str(pending)]) == 0
    assert main([str(path)]) == 1


def test_listed_miss_keeps_the_capacitance_budgets(tmp_path):
    print("checking that the pending row covers the weights alone")
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace("X2 top bm4 cap_cmim w=4u l=4u", "X2 top bm4 cap_cmim w=4u l=4u\nX4 top bm0 cap_cmim w=4u l=4u\nC8 bm0 top 0.6f\nC9 lsb top 0.9f"))
    pending = tmp_path / "pending"
    pending.write_text("dac_weight_matching    the reason\n")
    assert main([str(path), "--pending", str(pending)]) == 1
