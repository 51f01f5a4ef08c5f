import numpy as np
import pytest

from measure.plan import FIN, RIPPLE_BIN, TM
from test_measure_signals import (LEG, decibels, edit_run, emf_signals, line, measure, periods, settle_in,
                                  write_run)

CARRIER = (0, 0.16, 0.05)
TONE_EMF = {189: 0.28284 * np.exp(0.4j), 190: 0.25 * np.exp(-1.1j)}
TONE_GAIN = {189: 0.45 * np.exp(0.2j), 190: 0.38 * np.exp(0.1j)}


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


def write_two_tone(folder, products):
    time = periods(72)
    signals = {"emf_p": 0 * time, "emf_n": 0 * time, "ant_p": line(time, FIN, 0.003)}
    for index, emf in TONE_EMF.items():
        signals["emf_p"] = signals["emf_p"] + line(time, index * RIPPLE_BIN, emf / 2)
        signals["emf_n"] = signals["emf_n"] - line(time, index * RIPPLE_BIN, emf / 2)
        signals["ant_p"] = (signals["ant_p"] + line(time, index * RIPPLE_BIN, TONE_GAIN[index] * emf / 2)
                            + line(time, (384 - index) * RIPPLE_BIN, 0.1 * TONE_GAIN[index] * np.conj(emf)))
    for index, amplitude in products.items():
        signals["ant_p"] = signals["ant_p"] + line(time, index * RIPPLE_BIN, amplitude)
    signals["ant_n"] = -signals["ant_p"]
    write_run(folder / "ip_two.dat", time, settle_in(time, signals, 8 * TM))


@pytest.mark.parametrize("levels, worst", [((0.0016, 0.0005), 193), ((0.0003, 0.0016), 185)])
def test_spur_takes_the_worst_bin_at_the_worst_phase(tmp_path, capsys, levels, worst):
    write_spur(tmp_path, {193: (levels[0], 0, 0), 185: (0, levels[1], 0)})
    code, figures, errors = measure(capsys, tmp_path, "spur")
    assert code == 0, errors
    carrier_low = CARRIER[1] - CARRIER[2]
    assert figures["spur_bin"] == worst
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(max(levels) / carrier_low), abs=0.01)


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


@pytest.mark.parametrize("products", [{188: 3e-4, 191: 1e-4}, {188: 6e-5, 191: 2e-4}])
def test_intercept_takes_the_worse_side(tmp_path, capsys, products):
    write_two_tone(tmp_path, products)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 0, errors

    sides = []
    for tone, product in ((189, 188), (190, 191)):
        power_in = decibels(abs(TONE_EMF[tone]) ** 2 / 800 / 1e-3)
        fundamental = decibels(2 * abs(TONE_GAIN[tone] * TONE_EMF[tone] / 2) ** 2 / 100 / 1e-3)
        intermodulation = decibels(2 * products[product] ** 2 / 100 / 1e-3)
        sides.append((power_in + (fundamental - intermodulation) / 2, power_in, fundamental - power_in))
    intercept, power_in, gain = min(sides)
    assert intercept < max(sides)[0] - 2
    assert figures["iip3_dbm"] == pytest.approx(intercept, abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(power_in, abs=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)


def test_intercept_rejects_a_third_tone(tmp_path, capsys):
    write_two_tone(tmp_path, {188: 1e-4, 191: 1e-4})

    def third_tone(data, header):
        data[:, 1] += line(data[:, 0], 186 * RIPPLE_BIN, 0.01)

    edit_run(tmp_path / "ip_two.dat", third_tone)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert "second line" in errors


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


def test_intercept_drift_is_unsettled(tmp_path, capsys):
    write_two_tone(tmp_path, {188: 1e-4, 191: 1e-4})
    edit_run(tmp_path / "ip_two.dat", drift)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert "alternate quarters" in errors
