import numpy as np
import pytest

from measure.plan import FIN, TM
from test_measure_signals import AVAILABLE, LEG, STEP, emf_signals, line, measure, write_run

ENABLE_NS = 5.0
WINDOWS = 130


def logic(time, rise_ns):
    if rise_ns is None:
        return 0 * time
    return 1.2 * np.clip((time - rise_ns * 1e-9) / 0.5e-9 + 0.5, 0, 1)


def write_wakeup(folder, ready_ns, loss_window, direct_window, image_window, drift_window=WINDOWS, relapse=(0, 0),
                 windows=WINDOWS, loss_step=None, isolation_steps=()):
    samples = windows * round(TM / STEP)
    time = np.arange(samples) * STEP
    window = np.arange(samples) // round(TM / STEP)
    ant_direct = 0.16 * (1 + 0.01 * np.maximum(window - drift_window, 0))
    ant_image = np.where(window >= loss_window, 0.05, 0.1)
    rx_direct = np.where(window >= direct_window, 0.01, 0.05)
    rx_image = np.where((window >= image_window) & ((window < relapse[0]) | (window >= relapse[1])), 0.008, 0.06)

    # a loss this many dB above settled until a window, and isolations of so many dB until later windows
    if loss_step:
        excess, until = loss_step
        scale = np.where(window < until, 10 ** (-excess / 20), 1)
        ant_direct, ant_image = ant_direct * scale, ant_image * scale
    if isolation_steps:
        leaks = [np.sqrt(AVAILABLE * 10 ** (-isolation / 10) * 100 / 2) for isolation, _ in isolation_steps]
        scale = np.select([window < until for _, until in isolation_steps], [leak / 0.018 for leak in leaks], 1)
        rx_direct, rx_image = rx_direct * scale, rx_image * scale

    readies = ready_ns if isinstance(ready_ns, tuple) else (ready_ns,) * 3
    for theta, phase, ready in zip((0, 120, 240), ("c000", "c120", "c240"), readies):
        rotor = np.exp(1j * np.radians(theta))
        signals = emf_signals(time, FIN, 2 * LEG * rotor)
        ant = line(time, FIN, ant_direct * rotor + ant_image / rotor)
        rx = line(time, FIN, rx_direct * rotor + rx_image / rotor)
        signals.update(ant_p=ant, ant_n=-ant, rx_p=rx, rx_n=-rx, en=logic(time, ENABLE_NS),
                       ready=logic(time, ready))
        write_run(folder / f"wk_{phase}.dat", time, signals)


def settle_ns(first_good_window):
    return (first_good_window + 1) * TM * 1e9 - ENABLE_NS


@pytest.mark.parametrize("loss_window, image_window", [(30, 60), (75, 60)])
def test_settle_waits_for_loss_and_both_terms(tmp_path, capsys, loss_window, image_window):
    write_wakeup(tmp_path, 140.0, loss_window, 20, image_window)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(ENABLE_NS))
    assert code == 0, errors
    assert figures["settle_ns"] == pytest.approx(settle_ns(max(loss_window, image_window)), abs=1e-3)
    assert figures["ready_ns"] == pytest.approx(135.0, abs=1e-3)
    assert figures["wakeup_ns"] == figures["ready_ns"]
    assert figures["loss_settled_db"] == pytest.approx(-10 * np.log10(2 * 0.11 ** 2 / 100 / 1e-3), abs=0.01)


def test_settle_waits_for_the_last_bad_window(tmp_path, capsys):
    write_wakeup(tmp_path, 140.0, 30, 20, 25, relapse=(40, 66))
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(ENABLE_NS))
    assert code == 0, errors
    assert figures["settle_ns"] == pytest.approx(settle_ns(66), abs=1e-3)


def test_ready_before_settled_fails(tmp_path, capsys):
    write_wakeup(tmp_path, 60.0, 30, 20, 60)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(ENABLE_NS))
    assert code == 1
    assert "before the circulator settles" in errors
    assert figures["ready_ns"] == pytest.approx(55.0, abs=1e-3)
    assert figures["wakeup_ns"] == figures["settle_ns"] == pytest.approx(settle_ns(60), abs=1e-3)


@pytest.mark.parametrize("ready_ns, windows, enable, words", [
    (None, (30, 20, 60), ENABLE_NS, ["ready never rises"]),
    (140.0, (30, 20, 1000), ENABLE_NS, ["has not settled", "run ended before the wake-up could be measured"]),
    (140.0, (30, 20, 60, 120), ENABLE_NS, ["loss still moves", "run ended before the wake-up could be measured"]),
    (140.0, (30, 20, 60), 8.0, ["en rises at 5.000 ns"]),
])
def test_wakeup_failures(tmp_path, capsys, ready_ns, windows, enable, words):
    write_wakeup(tmp_path, ready_ns, *windows)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(enable))
    assert code == 1
    for word in words:
        assert word in errors


def wakeup_figures(tmp_path, capsys, *arguments, **options):
    write_wakeup(tmp_path, *arguments, **options)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(ENABLE_NS))
    assert code == 0, errors
    return figures


@pytest.mark.parametrize("excess, settled", [(0.4, 40), (0.6, 80), (-0.4, 40), (-0.6, 80)])
def test_loss_band_is_half_a_decibel(tmp_path, capsys, excess, settled):
    figures = wakeup_figures(tmp_path, capsys, 140.0, 30, 20, 40, loss_step=(excess, 80))
    assert figures["settle_ns"] == pytest.approx(settle_ns(settled), abs=1e-3)


@pytest.mark.parametrize("isolation, settled", [(15.5, 40), (14.5, 80)])
def test_isolation_limit_is_15_decibels(tmp_path, capsys, isolation, settled):
    figures = wakeup_figures(tmp_path, capsys, 140.0, 30, 20, 40, isolation_steps=[(isolation, 80)])
    assert figures["settle_ns"] == pytest.approx(settle_ns(settled), abs=1e-3)


def test_settle_waits_for_the_direct_term(tmp_path, capsys):
    figures = wakeup_figures(tmp_path, capsys, 140.0, 30, 70, 50)
    assert figures["settle_ns"] == pytest.approx(settle_ns(70), abs=1e-3)


@pytest.mark.parametrize("latest", [0, 1, 2])
def test_ready_is_the_latest_of_the_runs(tmp_path, capsys, latest):
    readies = [100.0, 110.0, 100.0]
    readies.insert(latest, 125.0)
    figures = wakeup_figures(tmp_path, capsys, tuple(readies[:3]), 30, 20, 60)
    assert figures["ready_ns"] == pytest.approx(120.0, abs=1e-3)
    assert figures["wakeup_ns"] == figures["ready_ns"]


@pytest.mark.parametrize("image_window, isolation_steps, words", [
    (95, [], "isolation still moves"),
    (98, [], "has not settled 4 windows before the data ends"),
    (40, [(14.98, 96), (15.02, 98)], "has not settled 4 windows before the data ends"),
])
def test_wakeup_past_the_data_fails(tmp_path, capsys, image_window, isolation_steps, words):
    write_wakeup(tmp_path, 60.0, 30, 20, image_window, windows=98, isolation_steps=isolation_steps)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(ENABLE_NS))
    assert code == 1
    assert words in errors
    assert "the run ended before the wake-up could be measured" in errors


def test_wakeup_just_inside_the_data(tmp_path, capsys):
    figures = wakeup_figures(tmp_path, capsys, 118.0, 30, 20, 94, windows=98)
    assert figures["settle_ns"] == pytest.approx(settle_ns(94), abs=1e-3)
