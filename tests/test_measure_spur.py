import numpy as np
import pytest

from measure.plan import FIN, RIPPLE_BIN, TM
from test_measure_signals import LEG, edit_run, emf_signals, line, measure, periods, settle_in, write_run

CARRIER = (0, 0.16, 0.05)


def drift(data, header):
    data[:, 3:5] *= 1 + 0.04 * data[:, :1] / data[-1, 0]


def write_spur(folder, spurs, thetas=(0, 120, 240)):
    time = periods(72)
    for theta, phase in zip(thetas, ("c000", "c120", "c240")):
        rotor = np.exp(1j * np.radians(theta))
        signals = emf_signals(time, FIN, 2 * LEG * rotor)
        ant = line(time, FIN, CARRIER[0] + CARRIER[1] * rotor + CARRIER[2] / rotor)
        for index, (clock, direct, image) in spurs.items():
            ant = ant + line(time, index * RIPPLE_BIN, clock + direct * rotor + image / rotor)
        signals["ant_p"], signals["ant_n"] = ant, -0.9 * ant
        write_run(folder / f"sp_{phase}.dat", time, settle_in(time, signals, 8 * TM))


@pytest.mark.parametrize("levels, worst", [((0.0016, 0.0005), 193), ((0.0003, 0.0016), 185)])
def test_spur_takes_the_worst_bin_at_the_worst_phase(tmp_path, capsys, levels, worst):
    write_spur(tmp_path, {193: (levels[0], 0, 0), 185: (0, levels[1], 0)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    carrier_low = CARRIER[1] - CARRIER[2]
    assert figures["spur_bin"] == worst
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(max(levels) / carrier_low), abs=0.01)


@pytest.mark.parametrize("levels, worst", [((0.0012, 0.0004), 447), ((0.0004, 0.0012), 1)])
def test_spur_reads_every_bin_up_to_8fm(tmp_path, capsys, levels, worst):
    write_spur(tmp_path, {447: (0, levels[0], 0), 1: (levels[1], 0, 0), 193: (0.0002, 0, 0)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    assert figures["spur_bin"] == worst
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(max(levels) / (CARRIER[1] - CARRIER[2])), abs=0.01)


def test_spur_leaves_out_the_lines_at_multiples_of_fm(tmp_path, capsys):
    write_spur(tmp_path, {320: (0, 0.02, 0), 448: (0.01, 0, 0), 383: (0, 0.0005, 0)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    assert figures["spur_bin"] == 383
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.0005 / (CARRIER[1] - CARRIER[2])), abs=0.01)


def test_spur_image_term(tmp_path, capsys):
    write_spur(tmp_path, {201: (0, 0, 0.0008)}, thetas=(5, 125.4, 245.1))
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    assert figures["spur_bin"] == 201
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.0008 / (CARRIER[1] - CARRIER[2])), abs=0.01)


def test_spur_phase_step(tmp_path, capsys):
    write_spur(tmp_path, {193: (0.001, 0, 0)}, thetas=(0, 122, 240))
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 1
    assert "sp_c000.dat to sp_c120.dat" in errors


def test_spur_ripple_is_not_read_as_drift(tmp_path, capsys):
    modulation = 0.0016 * np.exp(0.7j)
    write_spur(tmp_path, {191: (0, modulation, 0), 193: (0, modulation, 0), 195: (0, modulation / 3, 0)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.0016 / (CARRIER[1] - CARRIER[2])), abs=0.01)


def test_spur_drift_is_unsettled(tmp_path, capsys):
    write_spur(tmp_path, {193: (0.001, 0, 0)})
    for path in tmp_path.glob("sp_*.dat"):
        edit_run(path, drift)
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 1
    assert "not settled" in errors


def test_spur_of_direct_and_image_takes_the_worst_phase(tmp_path, capsys):
    direct, image = 0.0016, 0.0014 * np.exp(0.9j)
    write_spur(tmp_path, {193: (0, direct, image)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors

    rotor = np.exp(1j * np.linspace(0, 2 * np.pi, 3600, endpoint=False))
    ratio = abs(direct * rotor + image / rotor) ** 2 / abs(CARRIER[0] + CARRIER[1] * rotor + CARRIER[2] / rotor) ** 2
    worst, best = 10 * np.log10(ratio.max()), 10 * np.log10(ratio.min())
    assert worst > best + 15
    assert figures["spur_bin"] == 193
    assert figures["spur_dbc"] == pytest.approx(worst, abs=0.01)
