import importlib.util
import os
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
spec = importlib.util.spec_from_file_location("ring_runs", HERE.parent / "benches" / "ring_runs.py")
ring_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_runs)

DECK = """ring runs test deck
.param theta=0 ftx=1
v1 a 0 {{theta}}
r1 a 0 1k
.control
foreach th 000 120 240 180
  alterparam theta = $th
  reset
  op
  let va = v(a)
  echo "level_c{{$th}} = $&va"
  wrdata tx_c{{$th}}.dat v(a)
end
foreach edge 2399 2483
  op
  echo "edge_{{$edge}} = 1"
  {extra}
end
.endc
.end
"""


@pytest.fixture
def tree(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return folder


def test_each_run_keeps_one_phase_or_one_edge(tree):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra=""))
    decks = ring_runs.compose(deck)
    assert list(decks) == ["c000", "c120", "c240", "c180", "e2483", "e2399"]
    loops = {name: [line.strip() for line in lines if line.strip().startswith("foreach")]
             for name, lines in decks.items()}
    assert loops["c120"] == ["foreach th 120", "foreach edge"]
    assert loops["e2399"] == ["foreach th", "foreach edge 2399"]
    assert all(lines[-1] == ".end" and lines[0] == "ring runs test deck" for lines in decks.values())


def test_each_run_writes_its_own_waveform_and_figures(tree):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra=""))
    decks = ring_runs.compose(deck)
    cpu, figures = ring_runs.run(tree, "ring_tx", "c240", decks["c240"])
    assert cpu >= 0
    assert figures == ["level_c240 = 240"]
    assert (tree / "tx_c240.dat").is_file()
    assert not (tree / "tx_c120.dat").exists()
    _, figures = ring_runs.run(tree, "ring_tx", "e2483", decks["e2483"])
    assert figures == ["edge_2483 = 1"]


@pytest.mark.parametrize("loop", ["foreach th 000 120 240 180", "foreach edge 2399 2483"])
def test_deck_without_a_loop_fails(tree, loop):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra="").replace(loop, "foreach other 1"))
    with pytest.raises(SystemExit, match="found 0 times"):
        ring_runs.compose(deck)


def test_deck_with_a_loop_twice_fails(tree):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra="foreach edge 2399 2483\nend"))
    with pytest.raises(SystemExit, match="found 2 times"):
        ring_runs.compose(deck)


def test_failed_simulation_fails(tree):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra="no_such_command"))
    decks = ring_runs.compose(deck)
    with pytest.raises(SystemExit, match="e2399"):
        ring_runs.run(tree, "ring_tx", "e2399", decks["e2399"])


def test_measure_gets_the_words_after_the_deck(tree, monkeypatch):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra=""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tree))
    calls = []
    monkeypatch.setattr(ring_runs.subprocess, "run", lambda command, cwd: calls.append(command) or
                        type("Done", (), {"returncode": 0})())
    with pytest.raises(SystemExit) as stop:
        ring_runs.main(["--jobs", "3", str(deck), "ring", "--drive", "tx"])
    assert stop.value.code == 0
    assert calls[0][1:] == ["-m", "measure", "ring", "--drive", "tx", "--dir", str(tree)]
    assert all((tree / f"tx_c{phase}.dat").is_file() for phase in ("000", "120", "240", "180"))


def test_no_measurement_fails(tree):
    deck = tree / "ring_tx.sp"
    deck.write_text(DECK.format(extra=""))
    with pytest.raises(SystemExit, match="no measurement"):
        ring_runs.main([str(deck)])
