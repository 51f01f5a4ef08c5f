import numpy as np
import pytest

from measure.plan import FIN, TM
from test_measure_signals import LEG, STEP, emf_signals, line, measure, write_run

ENABLE_NS = 5.0
WINDOWS = 130


def logic(time, rise_ns):
    if rise_ns is None:
        return 0 * time
    return 1.2 * np.clip((time - rise_ns * 1e-9) / 0.5e-9 + 0.5, 0, 1)


def write_wakeup(folder, ready_ns, loss_window, direct_window, image_window, drift_window=WINDOWS, relapse=(0, 0)):
    samples = WINDOWS * round(TM / STEP)
    time = np.arange(samples) * STEP
    window = np.arange(samples) // round(TM / STEP)
    ant_direct = 0.16 * (1 + 0.01 * np.maximum(window - drift_window, 0))
    ant_image = np.where(window >= loss_window, 0.05, 0.1)
    rx_direct = np.where(window >= direct_window, 0.01, 0.05)
    rx_image = np.where((window >= image_window) & ((window < relapse[0]) | (window >= relapse[1])), 0.008, 0.06)
    for theta, phase in ((0, "c000"), (120, "c120"), (240, "c240")):
        rotor = np.exp(1j * np.radians(theta))
        signals = emf_signals(time, FIN, 2 * LEG * rotor)
        ant = line(time, FIN, ant_direct * rotor + ant_image / rotor)
        rx = line(time, FIN, rx_direct * rotor + rx_image / rotor)
        signals.update(ant_p=ant, ant_n=-ant, rx_p=rx, rx_n=-rx, en=logic(time, ENABLE_NS),
                       ready=logic(time, ready_ns))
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
    (140.0, (30, 20, 1000), ENABLE_NS, ["never settles"]),
    (140.0, (30, 20, 60, 120), ENABLE_NS, ["loss still moves"]),
    (140.0, (30, 20, 60), 8.0, ["en rises at 5.000 ns"]),
])
def test_wakeup_failures(tmp_path, capsys, ready_ns, windows, enable, words):
    write_wakeup(tmp_path, ready_ns, *windows)
    code, figures, errors = measure(capsys, tmp_path, "wakeup", "--en-ns", str(enable))
    assert code == 1
    for word in words:
        assert word in errors
