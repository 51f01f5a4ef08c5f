import numpy as np
import pytest

from measure.plan import FIN, RIPPLE_BIN, TM
from test_measure_signals import decibels, edit_run, line, measure, periods, settle_in, write_run

TONE_EMF = {189: 0.6325 * np.exp(0.4j), 190: 0.56 * np.exp(-1.1j)}
TONE_GAIN = {189: 0.45 * np.exp(0.2j), 190: 0.38 * np.exp(0.1j)}
STEP_DB = 7.0
FLOOR = {188: 2e-7 * np.exp(1j), 191: 1e-7}


def write_tones(path, emfs, products):
    time = periods(88)
    signals = {"emf_p": 0 * time, "emf_n": 0 * time, "ant_p": line(time, FIN, 0.003)}
    for index, emf in emfs.items():
        signals["emf_p"] = signals["emf_p"] + line(time, index * RIPPLE_BIN, emf / 2)
        signals["emf_n"] = signals["emf_n"] - line(time, index * RIPPLE_BIN, emf / 2)
        signals["ant_p"] = (signals["ant_p"] + line(time, index * RIPPLE_BIN, TONE_GAIN[index] * emf / 2)
                            + line(time, (384 - index) * RIPPLE_BIN, 0.1 * TONE_GAIN[index] * np.conj(emf)))
    for index, amplitude in products.items():
        signals["ant_p"] = signals["ant_p"] + line(time, index * RIPPLE_BIN, amplitude)
    signals["ant_n"] = -signals["ant_p"]
    write_run(path, time, settle_in(time, signals, 8 * TM))


def write_iip3(folder, products, slopes=(3.0, 3.0), step_db=STEP_DB, alone=(190,), floor=FLOOR):
    write_tones(folder / "ip_high.dat", TONE_EMF, products)
    low = {index: emf * 10 ** (-step_db / 20) for index, emf in TONE_EMF.items()}
    write_tones(folder / "ip_low.dat", low, {index: amplitude * 10 ** (-slope * step_db / 20)
                                             for (index, amplitude), slope in zip(products.items(), slopes)})
    write_tones(folder / "ip_one.dat", {index: low[index] for index in alone}, floor)


def side_figures(products, scale=1.0, slopes=(3.0, 3.0)):
    sides = []
    for (tone, product), slope in zip(((189, 188), (190, 191)), slopes):
        emf = TONE_EMF[tone] * scale
        power_in = decibels(abs(emf) ** 2 / 800 / 1e-3)
        fundamental = decibels(2 * abs(TONE_GAIN[tone] * emf / 2) ** 2 / 100 / 1e-3)
        amplitude = products[product] * scale ** slope
        intermodulation = decibels(2 * amplitude ** 2 / 100 / 1e-3)
        sides.append((power_in + (fundamental - intermodulation) / 2, power_in, fundamental - power_in, slope))
    return sides


@pytest.mark.parametrize("products", [{188: 3e-4, 191: 1e-4}, {188: 6e-5, 191: 2e-4}])
@pytest.mark.parametrize("slopes", [(3.0, 3.0), (2.75, 3.25), (3.25, 2.75)])
def test_intercept_takes_the_worse_side_at_the_higher_level(tmp_path, capsys, products, slopes):
    write_iip3(tmp_path, products, slopes)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 0, errors

    sides = side_figures(products, slopes=slopes)
    intercept, power_in, gain, slope = min(sides)
    assert intercept < max(sides)[0] - 2
    assert figures["iip3_dbm"] == pytest.approx(intercept, abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(power_in, abs=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.01)
    assert figures["im3_slope_188"] == pytest.approx(slopes[0], abs=0.01)
    assert figures["im3_slope_191"] == pytest.approx(slopes[1], abs=0.01)
    low = side_figures(products, 10 ** (-STEP_DB / 20), slopes)
    assert figures["iip3_low_dbm"] == pytest.approx(min(low)[0], abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(power_in - STEP_DB, abs=0.01)


def test_floor_from_the_upper_tone_alone(tmp_path, capsys):
    products = {188: 3e-4, 191: 1e-4}
    write_iip3(tmp_path, products)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 0, errors
    scale = 10 ** (-STEP_DB / 20)
    tone = abs(TONE_GAIN[190] * TONE_EMF[190] / 2) * scale
    # the floor sits 120 dB under the tone, where the files' nine digits of time leave up to 0.2 dB
    assert figures["floor_188_dbc"] == pytest.approx(20 * np.log10(abs(FLOOR[188]) / tone), abs=0.25)
    assert figures["floor_191_dbc"] == pytest.approx(20 * np.log10(abs(FLOOR[191]) / tone), abs=0.25)
    for product in (188, 191):
        margin = 20 * np.log10(products[product] * scale ** 3 / abs(FLOOR[product]))
        assert figures[f"floor_margin_{product}_db"] == pytest.approx(margin, abs=0.25)
    for product, tone_index in ((188, 189), (191, 190)):
        level = 20 * np.log10(products[product] / abs(TONE_GAIN[tone_index] * TONE_EMF[tone_index] / 2))
        assert figures[f"im3_{product}_dbc"] == pytest.approx(level, abs=0.01)


@pytest.mark.parametrize("slopes, shown", [((2.0, 2.0), "2.00"), ((3.0, 2.0), "2.00"), ((2.0, 3.0), "2.00"),
                                           ((3.0, 3.36), "3.36"), ((2.64, 3.0), "2.64")])
def test_intercept_refused_off_a_slope_of_three(tmp_path, capsys, slopes, shown):
    products = {188: 3e-4, 191: 1e-4}
    write_iip3(tmp_path, products, slopes)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert f"rises {shown} dB a dB of tone" in errors
    assert "not 3 +- 0.3" in errors
    assert figures["iip3_dbm"] == pytest.approx(min(side_figures(products, slopes=slopes))[0], abs=0.01)


@pytest.mark.parametrize("near", [188, 191])
def test_intercept_refused_near_the_floor(tmp_path, capsys, near):
    products = {188: 3e-4, 191: 1e-4}
    low = products[near] * 10 ** (-3 * STEP_DB / 20)
    floor = {**FLOOR, near: low * 10 ** (-19 / 20)}
    write_iip3(tmp_path, products, floor=floor)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert f"the product at bin {near} sits 19.0 dB above the floor" in errors
    assert figures[f"floor_margin_{near}_db"] == pytest.approx(19.0, abs=0.05)
    floor[near] = low * 10 ** (-21 / 20)
    write_iip3(tmp_path, products, floor=floor)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 0, errors


@pytest.mark.parametrize("name", ["ip_low.dat", "ip_high.dat", "ip_one.dat"])
def test_intercept_missing_run(tmp_path, capsys, name):
    write_iip3(tmp_path, {188: 1e-4, 191: 1e-4})
    (tmp_path / name).unlink()
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert f"{name}: missing" in errors


def test_levels_too_close(tmp_path, capsys):
    write_iip3(tmp_path, {188: 1e-4, 191: 1e-4}, step_db=5.0)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert "5.00 dB above ip_low.dat, not 6 dB or more" in errors


def test_floor_run_with_both_tones(tmp_path, capsys):
    write_iip3(tmp_path, {188: 1e-4, 191: 1e-4}, alone=(189, 190))
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert "ip_one.dat" in errors
    assert "second line" in errors


def test_intercept_rejects_a_third_tone(tmp_path, capsys):
    write_iip3(tmp_path, {188: 1e-4, 191: 1e-4})

    def third_tone(data, header):
        data[:, 1] += line(data[:, 0], 186 * RIPPLE_BIN, 0.02)

    edit_run(tmp_path / "ip_low.dat", third_tone)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert "ip_low.dat" in errors
    assert "second line" in errors


@pytest.mark.parametrize("name", ["ip_low.dat", "ip_high.dat", "ip_one.dat"])
def test_intercept_drift_is_unsettled(tmp_path, capsys, name):
    write_iip3(tmp_path, {188: 1e-4, 191: 1e-4})

    def drift(data, header):
        data[:, 3:5] *= 1 + 0.08 * data[:, :1] / data[-1, 0]

    edit_run(tmp_path / name, drift)
    code, figures, errors = measure(capsys, tmp_path, "iip3")
    assert code == 1
    assert name in errors
    assert "the window and one 16 Tm earlier" in errors
