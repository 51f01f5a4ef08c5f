import importlib.util
import os
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("phases", HERE.parent / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)

DECK = """phases test deck
.include $ROOT/inner.spice
.param theta=0
v1 a 0 {{theta}}
r1 a 0 1k
.control
tran 1n 10n
{extra}
wrdata wave.dat v(a)
.endc
.end
"""


@pytest.fixture
def tree(tmp_path, monkeypatch):
    root = tmp_path / "root"
    folder = tmp_path / "run"
    root.mkdir()
    folder.mkdir()
    (root / "inner.spice").write_text("* inner\n.include $ROOT/leaf.spice\n")
    (root / "leaf.spice").write_text("* leaf at $ROOT\nrleaf a 0 2k\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(phases, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root, folder


def test_inline_follows_nested_includes(tree):
    root, _ = tree
    deck = root / "deck.sp"
    deck.write_text(DECK.format(extra=""))
    lines = phases.inline(deck)
    assert f"* leaf at {root}" in lines
    assert "rleaf a 0 2k" in lines
    assert not any("$ROOT" in line for line in lines)


def test_each_phase_runs_with_its_theta(tree):
    root, folder = tree
    deck = root / "deck.sp"
    deck.write_text(DECK.format(extra='echo "Error: time reversal (1e-09->9e-10) in Icarus Shim VPI!"'))
    phases.run(folder, deck, "wk", "120")
    lines = (folder / "wk_c120.sp").read_text().splitlines()
    assert lines[-2:] == [".param theta=120", ".end"]
    values = (folder / "wk_c120.dat").read_text().split()
    assert float(values[-1]) == pytest.approx(120)


def test_an_ngspice_error_fails_the_phase(tree):
    root, folder = tree
    deck = root / "deck.sp"
    deck.write_text(DECK.format(extra='echo "Error: the solver gave up"'))
    with pytest.raises(SystemExit) as failure:
        phases.run(folder, deck, "wk", "000")
    assert "wk_c000.sp failed" in str(failure.value)


def test_a_missing_waveform_fails_the_phase(tree):
    root, folder = tree
    deck = root / "deck.sp"
    deck.write_text(DECK.format(extra="").replace("wrdata wave.dat v(a)", "print v(a)"))
    with pytest.raises(SystemExit) as failure:
        phases.run(folder, deck, "wk", "240")
    assert "no waveform written" in str(failure.value)
