import pytest

from layout_scripts import load

scale_wires = load("scale_wires")

EXTRACTED = """* core, extracted by Magic
.subckt core a b ph vss
X0 a__label0xt1 ph b__label1xt2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 a a__label0xt1 0.25
Rw1 b__label1xt2 b 4.5e-2
Cw0 a vss 1.5e-15
.ends core
"""


def test_every_wire_resistor_scaled_and_nothing_else():
    text, count = scale_wires.scale(EXTRACTED, 2.22)
    lines = text.splitlines()
    assert count == 2
    assert "Rw0 a a__label0xt1 0.555" in lines
    assert "Rw1 b__label1xt2 b 0.0999" in lines
    kept = [line for line in EXTRACTED.splitlines() if not line.startswith("R")]
    assert [line for line in lines if not line.startswith("R")] == kept


def test_factor_below_one_lowers_the_value():
    text, _ = scale_wires.scale(EXTRACTED, 0.5)
    assert "Rw0 a a__label0xt1 0.125" in text.splitlines()


@pytest.mark.parametrize("line", ["Rw2 a b", "Rw2 a b 1k", "Rw2 a b 0.1 tc1=0.001", "Rw2 a b abc"])
def test_garbled_resistor_fails(line):
    with pytest.raises(scale_wires.ScaleError):
        scale_wires.scale(EXTRACTED + line + "\n", 2.0)


def test_capacitance_only_netlist_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("R"))
    with pytest.raises(scale_wires.ScaleError):
        scale_wires.scale(text, 2.0)


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_factor_must_be_positive(factor):
    with pytest.raises(scale_wires.ScaleError):
        scale_wires.scale(EXTRACTED, factor)


def test_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        scale_wires.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"), "2"])
    assert "scale_wires" in str(stop.value)
    assert not (tmp_path / "out.spice").exists()
