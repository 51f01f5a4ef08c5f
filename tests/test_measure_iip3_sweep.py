import numpy as np
import pytest

from measure.__main__ import main
from test_measure_iip3 import TONE_EMF, TONE_GAIN, write_tones
from test_measure_signals import decibels, edit_run

LEVELS = (-12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0)
FLOOR = 1e-7


def emfs(level):
    return {tone: emf / abs(emf) * np.sqrt(800e-3 * 10 ** (level / 10)) for tone, emf in TONE_EMF.items()}


def fundamental(level, tone):
    return decibels(2 * abs(TONE_GAIN[tone] * emfs(level)[tone] / 2) ** 2 / 100 / 1e-3)


def product(level, intercept, tone):
    return fundamental(level, tone) - 2 * (intercept - level)


def amplitude(dbm):
    return np.sqrt(10 ** (dbm / 10) * 1e-3 * 100 / 2)


def write_sweep(folder, intercepts, offsets=None, floors=None, levels=LEVELS):
    offsets = offsets or {}
    floors = floors or {}
    runs = []
    for level in levels:
        run = folder / f"level_{level:g}"
        run.mkdir()
        shift = offsets.get(level, (0.0, 0.0))
        products = {188: amplitude(product(level, intercepts[0], 189) + shift[0]),
                    191: amplitude(product(level, intercepts[1], 190) + shift[1])}
        write_tones(run / "ip_two.dat", emfs(level), products)
        floor = floors.get(level, FLOOR)
        write_tones(run / "ip_one.dat", {190: emfs(level)[190]}, {188: floor, 191: floor})
        runs.append(run)
    return runs


def sweep(capsys, runs, levels=LEVELS, csv=None):
    arguments = ["iip3-sweep", "--levels=" + ",".join(f"{level:g}" for level in levels)] + [str(run) for run in runs]
    code = main(arguments + (["--csv", str(csv)] if csv else []))
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, output.err


def chosen(path):
    rows = [line.split(",") for line in path.read_text().splitlines()]
    return [float(row[0]) for row in rows[1:] if row[-1] == "1"]


@pytest.mark.parametrize("intercepts", [(20.0, 23.0), (23.0, 20.0)])
def test_sweep_known_intercept(tmp_path, capsys, intercepts):
    runs = write_sweep(tmp_path, intercepts)
    code, figures, errors = sweep(capsys, runs, csv=tmp_path / "sweep.csv")
    assert code == 0, errors
    assert figures["iip3_dbm"] == pytest.approx(min(intercepts), abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(min(intercepts), abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(-6.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert figures["im3_slope_188"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_191"] == pytest.approx(3.0, abs=0.01)
    assert chosen(tmp_path / "sweep.csv") == [-12.0, -6.0]


# a second-order term lifts the low levels of one product, so the slope there is near 2
@pytest.mark.parametrize("intercepts, shifted", [((20.0, 23.0), 0), ((20.0, 23.0), 1), ((23.0, 20.0), 0),
                                                 ((23.0, 20.0), 1)])
def test_sweep_skips_a_slope_off_three(tmp_path, capsys, intercepts, shifted):
    offsets = {}
    for level, lift in ((-12.0, 6.0), (-9.0, 3.0)):
        offsets[level] = tuple(lift if side == shifted else 0.0 for side in range(2))
    runs = write_sweep(tmp_path, intercepts, offsets)
    code, figures, errors = sweep(capsys, runs[::-1], csv=tmp_path / "sweep.csv")
    assert code == 0, errors
    assert chosen(tmp_path / "sweep.csv") == [-6.0, 0.0]
    assert figures["pin_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(min(intercepts), abs=0.01)
    rows = (tmp_path / "sweep.csv").read_text().splitlines()
    slopes = [float(value) for value in rows[3].split(",")[7:9]]
    assert slopes[shifted] == pytest.approx(2.0, abs=0.01)
    assert slopes[1 - shifted] == pytest.approx(3.0, abs=0.01)


def test_sweep_takes_the_lowest_pair(tmp_path, capsys):
    offsets = {-12.0: (6.0, 6.0), -9.0: (3.0, 3.0), -6.0: (2.0, 2.0), 3.0: (-1.0, -1.0), 6.0: (-1.5, -1.5)}
    runs = write_sweep(tmp_path, (20.0, 23.0), offsets)
    code, figures, errors = sweep(capsys, runs, csv=tmp_path / "sweep.csv")
    assert code == 0, errors
    assert chosen(tmp_path / "sweep.csv") == [-3.0, 3.0]
    assert figures["im3_slope_188"] == pytest.approx(3 - 1 / 6, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(20.5, abs=0.01)


@pytest.mark.parametrize("margin, pair", [(19.0, [-9.0, -3.0]), (21.0, [-12.0, -6.0])])
def test_sweep_floor_margin(tmp_path, capsys, margin, pair):
    lowest = min(product(-12.0, 20.0, 189), product(-12.0, 23.0, 190))
    floor = amplitude(lowest - margin)
    runs = write_sweep(tmp_path, (20.0, 23.0), floors={level: floor for level in LEVELS})
    code, figures, errors = sweep(capsys, runs, csv=tmp_path / "sweep.csv")
    assert code == 0, errors
    assert chosen(tmp_path / "sweep.csv") == pair


def test_sweep_without_a_pair_fails(tmp_path, capsys):
    offsets = {level: (-(level + 12.0) / 3, 0.0) for level in LEVELS}
    runs = write_sweep(tmp_path, (20.0, 23.0), offsets)
    code, figures, errors = sweep(capsys, runs, csv=tmp_path / "sweep.csv")
    assert code == 1
    assert "no intercept is taken" in errors
    assert chosen(tmp_path / "sweep.csv") == []
    assert "iip3_dbm" not in figures


def test_sweep_missing_level(tmp_path, capsys):
    runs = write_sweep(tmp_path, (20.0, 23.0))
    code, figures, errors = sweep(capsys, runs[:3] + runs[4:])
    assert code == 1
    assert "no measured run at -3 dBm a tone" in errors


@pytest.mark.parametrize("name", ["ip_two.dat", "ip_one.dat"])
def test_sweep_missing_file(tmp_path, capsys, name):
    runs = write_sweep(tmp_path, (20.0, 23.0))
    (runs[5] / name).unlink()
    code, figures, errors = sweep(capsys, runs)
    assert code == 1
    assert f"{name}: missing" in errors
    assert "no measured run at 3 dBm a tone" in errors


def test_sweep_garbled_file(tmp_path, capsys):
    runs = write_sweep(tmp_path, (20.0, 23.0))
    path = runs[2] / "ip_two.dat"
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    code, figures, errors = sweep(capsys, runs)
    assert code == 1
    assert "ip_two.dat: line 41 is not a row of numbers" in errors


def test_sweep_level_off_the_grid(tmp_path, capsys):
    runs = write_sweep(tmp_path, (20.0, 23.0), levels=LEVELS[:-1] + (4.5,))
    code, figures, errors = sweep(capsys, runs)
    assert code == 1
    assert "drives 4.50 dBm a tone, none of the sweep's levels" in errors


def test_sweep_unsettled_level(tmp_path, capsys):
    runs = write_sweep(tmp_path, (20.0, 23.0))

    def drift(data, header):
        data[:, 3:5] *= 1 + 0.08 * data[:, :1] / data[-1, 0]

    edit_run(runs[6] / "ip_two.dat", drift)
    code, figures, errors = sweep(capsys, runs)
    assert code == 1
    assert "the window and one 16 Tm earlier" in errors
    assert figures["iip3_dbm"] == pytest.approx(20.0, abs=0.01)
