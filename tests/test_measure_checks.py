import numpy as np
import pytest

from measure.plan import FIN, TM
from test_measure_signals import (ANT, RX, TX, centre_signals, edit_run, line, measure, periods, write_centre,
                                  write_ring, write_run)


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def fails(capsys, folder, *words, command=("ring", "--drive", "tx")):
    code, figures, errors = measure(capsys, folder, *command)
    assert code != 0
    assert len(errors.splitlines()) == 1
    for word in words:
        assert word in errors
    return errors


@pytest.mark.parametrize("command", [("ring", "--drive", "tx"), ("ring", "--drive", "ant"), ("spur",), ("iip3",),
                                     ("wakeup", "--en-ns", "5")])
def test_missing_run(tmp_path, capsys, command):
    fails(capsys, tmp_path, "missing", command=command)


@pytest.mark.parametrize("name, command", [("tx_c120.dat", ("ring", "--drive", "tx")),
                                           ("tx_c180.dat", ("ring", "--drive", "tx")),
                                           ("rx_c180.dat", ("ring", "--drive", "ant"))])
def test_missing_centre_phase(tmp_path, capsys, name, command):
    write_ring(tmp_path)
    write_centre(tmp_path, prefix="rx")
    (tmp_path / name).unlink()
    fails(capsys, tmp_path, name, "missing", command=command)


@pytest.mark.parametrize("garble, words", [
    (lambda lines: lines[:40] + ["0.1e-9 0.2 abc"] + lines[40:], ["tx_c120.dat", "line 41"]),
    (lambda lines: lines[:40] + [" ".join(lines[40].split()[:-1])] + lines[41:], ["tx_c120.dat", "line 41"]),
    (lambda lines: [lines[0].replace("rx_n", "rx_x")] + lines[1:], ["missing column rx_n"]),
    (lambda lines: lines[1:], ["first line"]),
    (lambda lines: lines[:30] + lines[31:], ["not uniform"]),
    (lambda lines: lines[:1] + lines[-60:], ["longer than"]),
    (lambda lines: lines[:99] + [lines[99].replace(lines[99].split()[5], "nan")] + lines[100:],
     ["NaN", "ant_p", "line 100"]),
    (lambda lines: lines[:99] + [lines[99].replace(lines[99].split()[5], "inf")] + lines[100:], ["inf"]),
])
def test_garbled_file(tmp_path, capsys, garble, words):
    write_ring(tmp_path)
    rewrite(tmp_path / "tx_c120.dat", garble)
    fails(capsys, tmp_path, *words)


def test_coarse_or_odd_time_step(tmp_path, capsys):
    write_ring(tmp_path)
    time = np.arange(200) * TM / 15.5
    write_run(tmp_path / "tx_c000.dat", time, centre_signals(time, 0, {**TX, **ANT, **RX}))
    fails(capsys, tmp_path, "tx_c000.dat", "time step")


@pytest.mark.parametrize("zeroed, words", [(("emf_p", "emf_n"), ["EMF", "zero"]),
                                           (("tx_p", "tx_n", "ant_p", "ant_n", "rx_p", "rx_n"), ["rx_n", "zero"]),
                                           (("rx_p", "rx_n"), ["rx_p, rx_n", "zero"])])
def test_zeroed_input(tmp_path, capsys, zeroed, words):
    write_ring(tmp_path)
    time = periods(12)
    signals = centre_signals(time, 240, {**TX, **ANT, **RX})
    for column in zeroed:
        signals[column] = 0 * time
    write_run(tmp_path / "tx_c240.dat", time, signals)
    fails(capsys, tmp_path, "tx_c240.dat", *words)


def test_phase_step(tmp_path, capsys):
    write_ring(tmp_path, thetas=(0, 120, 237, 180))
    fails(capsys, tmp_path, "tx_c120.dat", "tx_c240.dat", "117.00", "120 +- 1")


@pytest.mark.parametrize("theta, step", [(181.5, "181.50"), (178.6, "178.60"), (0, "0.00")])
def test_fourth_phase_step(tmp_path, capsys, theta, step):
    write_ring(tmp_path, thetas=(0, 120, 240, theta))
    fails(capsys, tmp_path, "tx_c000.dat", "tx_c180.dat", step, "180 +- 1")


def test_fourth_phase_within_a_degree(tmp_path, capsys):
    write_ring(tmp_path, thetas=(0.5, 120.2, 240.1, 181.2))
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["residual_ant_pct"] == pytest.approx(0, abs=1e-3)


def test_second_tone(tmp_path, capsys):
    write_ring(tmp_path)
    time = periods(12)
    signals = centre_signals(time, 120, {**TX, **ANT, **RX})
    second = line(time, FIN * 25 / 24, 0.03 * 0.4472)
    signals["emf_p"] = signals["emf_p"] + second
    signals["emf_n"] = signals["emf_n"] - second
    write_run(tmp_path / "tx_c120.dat", time, signals)
    fails(capsys, tmp_path, "tx_c120.dat", "second line", "2.5521 GHz", "-30.5 dB")


@pytest.mark.parametrize("theta, phase, drift", [(120, "c120", 0.02), (180, "c180", 0.04)])
def test_unsettled_centre_window(tmp_path, capsys, theta, phase, drift):
    write_ring(tmp_path)
    time = periods(12)
    signals = centre_signals(time, theta, {**TX, **ANT, **RX})
    for column in ("ant_p", "ant_n"):
        signals[column] = signals[column] * (1 + drift * (time - 4 * TM) / (8 * TM))
    write_run(tmp_path / f"tx_{phase}.dat", time, signals)
    fails(capsys, tmp_path, "tx_c*.dat", "loss", "halves", "not settled")


def test_unsettled_edge_window(tmp_path, capsys):
    write_ring(tmp_path)

    def drift(data, header):
        data[:, header.index("rx_p")] *= 1 + 0.1 * data[:, 0] / data[-1, 0]

    edit_run(tmp_path / "tx_e2483.dat", drift)
    fails(capsys, tmp_path, "tx_e2483.dat", "isolation", "not settled")


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    from measure.__main__ import main
    assert main(["spur"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
