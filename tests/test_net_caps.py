import pytest

from layout_scripts import load

net_caps = load("net_caps")

EXTRACTED = """* core, extracted by Magic
.subckt core tx_p tx_n s1_p vss
X0 tx_p g s1_p vss sg13_lv_nmos w=5u l=0.13u
Cw0 tx_p vss 3e-14
Cw1 vss tx_n 5e-14
Cw2 tx_p tx_n 1e-15
Cw3 s1_p tx_p 2e-15
.ends core
"""


def test_known_sums_in_both_orders():
    totals, grounded = net_caps.capacitances(EXTRACTED, ["tx_p", "tx_n"], "vss")
    assert grounded["tx_p"] == pytest.approx(30e-15)
    assert grounded["tx_n"] == pytest.approx(50e-15)
    assert totals["tx_p"] == pytest.approx(33e-15)
    assert totals["tx_n"] == pytest.approx(51e-15)


def test_printed_in_femtofarads(capsys, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    net_caps.main([str(path), "tx_n", "s1_p"])
    assert capsys.readouterr().out.splitlines() == [
        "tx_n_vss_ff = 50.00", "tx_n_total_ff = 51.00", "s1_p_vss_ff = 0.00", "s1_p_total_ff = 2.00"]


def test_absent_net_fails():
    with pytest.raises(net_caps.CapsError, match="rx_p"):
        net_caps.capacitances(EXTRACTED, ["tx_p", "rx_p"], "vss")


@pytest.mark.parametrize("line", ["Cw9 tx_p vss", "Cw9 tx_p vss 3f", "Cw9 tx_p vss 1e-15 m=2"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(net_caps.CapsError):
        net_caps.capacitances(EXTRACTED + line + "\n", ["tx_p"], "vss")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="net_caps"):
        net_caps.main([str(tmp_path / "absent.spice"), "tx_p"])
