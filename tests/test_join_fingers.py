import pytest

from layout_scripts import load

join_fingers = load("join_fingers")

EXTRACTED = """* core, extracted by Magic
.subckt core a b ph vss
X0 a ph b vss sg13_lv_nmos w=5u l=0.13u as=1.0p ad=2.0p ps=6u pd=7u pre_layout=0
X1 b ph a vss sg13_lv_nmos w=5u l=0.13u as=3.0p ad=4.0p ps=8u pd=9u pre_layout=0
X2 a ph b vss sg13_lv_nmos w=5u l=0.13u as=1.0p ad=2.0p ps=6u pd=7u pre_layout=0
X3 a vss vss vss sg13_lv_nmos w=2u l=0.13u as=0.5p ad=0.5p ps=3u pd=3u pre_layout=0
X4 a b cap_cmim w=16.2u l=16.2u
Cw0 a vss 1.5e-15
Cw1 b ph 2.25e-16
.ends core
"""


def parsed(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def values(words):
    return {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def test_fingers_join_into_one_device():
    text, devices, fingers = join_fingers.join(EXTRACTED)
    assert (devices, fingers) == (2, 4)
    switch = next(words for words in parsed(text) if words[2] == "ph")
    assert switch[1:5] == ["a", "ph", "b", "vss"]
    assert values(switch)["ng"] == "3"
    assert float(values(switch)["w"]) == pytest.approx(15e-6)


def test_junction_areas_follow_the_drain():
    switch = next(words for words in parsed(join_fingers.join(EXTRACTED)[0]) if words[2] == "ph")
    given = values(switch)
    # the second finger is turned round, so its as counts as drain area
    assert float(given["ad"]) == pytest.approx(2.0e-12 + 3.0e-12 + 2.0e-12)
    assert float(given["as"]) == pytest.approx(1.0e-12 + 4.0e-12 + 1.0e-12)
    assert float(given["pd"]) == pytest.approx(7e-6 + 8e-6 + 7e-6)
    assert float(given["ps"]) == pytest.approx(6e-6 + 9e-6 + 6e-6)
    assert given["l"] == "0.13u" and given["pre_layout"] == "0"


def test_every_other_line_is_kept():
    text = join_fingers.join(EXTRACTED)[0]
    for line in ("X4 a b cap_cmim w=16.2u l=16.2u", "Cw0 a vss 1.5e-15", "Cw1 b ph 2.25e-16", ".ends core"):
        assert line in text.splitlines()


def test_different_lengths_stay_apart():
    text = EXTRACTED.replace("X2 a ph b vss sg13_lv_nmos w=5u l=0.13u", "X2 a ph b vss sg13_lv_nmos w=5u l=0.18u")
    assert join_fingers.join(text)[1:] == (3, 4)


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=5u l=0.13u as=3.0p", "w=5x l=0.13u as=3.0p"),
    EXTRACTED.replace("X1 b ph a vss sg13_lv_nmos w=5u", "X1 b ph a sg13_lv_nmos w=5u"),
    EXTRACTED.replace("X0 a ph b vss sg13_lv_nmos w=5u l=0.13u", "X0 a ph b vss sg13_lv_nmos l=0.13u"),
    EXTRACTED.replace(".ends core\n", ""),
    EXTRACTED.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(join_fingers.JoinError):
        join_fingers.join(broken)


def test_command_fails_on_a_missing_file(tmp_path):
    assert join_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_joined_netlist(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(EXTRACTED)
    assert join_fingers.main([str(source), str(tmp_path / "joined.spice")]) == 0
    assert len(parsed((tmp_path / "joined.spice").read_text())) == 2
