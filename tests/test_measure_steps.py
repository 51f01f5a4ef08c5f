import numpy as np
import pytest

from measure.plan import CENTRE_PHASES, EDGES, TM, segments
from test_measure_checks import fails
from test_measure_signals import (ANT, EDGE, LEG, RX, STEP, TX, centre_signals, decibels, edge_signals, measure,
                                  worst_over_phase, write_centre, write_edges, write_run)


RECEIVE = {"ant_p": (0, LEG / 2, 0), "ant_n": (0, -LEG / 2, 0),
           "rx_p": ANT["ant_p"], "rx_n": ANT["ant_n"], "tx_p": RX["rx_p"], "tx_n": RX["rx_n"]}


def stepped_signals(time, terms, late=0.0):
    # each segment's steady state at absolute time; a step that comes late leaves the previous segment running
    signals = {}
    start = -STEP
    for segment, end in segments().items():
        if segment.startswith("c"):
            part = centre_signals(time, int(segment[1:]), terms)
        else:
            part = edge_signals(time, EDGES[segment[1:]][0], EDGE, 0.9)
        inside = (time > start + (late if start > 0 else 0) + STEP / 2) & (time <= end + late + STEP / 2)
        for column, values in part.items():
            signals.setdefault(column, np.zeros_like(time))
            signals[column] = np.where(inside, values, signals[column])
        start = end
    return signals


def write_steps(folder, prefix="tx", last=None, late=0.0, start=0.0, terms=None):
    end = last or max(segments().values())
    time = start + np.arange(round(end / STEP) + 1) * STEP
    write_run(folder / f"{prefix}_steps.dat", time, stepped_signals(time, terms or {**TX, **ANT, **RX}, late))


def test_segment_ends():
    ends = segments()
    assert list(ends) == list(CENTRE_PHASES) + ["e2399", "e2483"]
    assert [round(end / TM, 6) for end in ends.values()] == [21, 31, 41, 51, 77, 116.5]


def test_stepped_run_reads_as_separate_runs(tmp_path, capsys):
    write_steps(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx", "--steps")
    assert code == 0, errors
    separate = tmp_path / "separate"
    separate.mkdir()
    write_centre(separate)
    write_edges(separate)
    code, expected, errors = measure(capsys, separate, "ring", "--drive", "tx")
    assert code == 0, errors

    assert figures["loss_db"] == pytest.approx(-decibels(worst_over_phase(ANT)[0]), abs=0.01)
    assert figures["iso_centre_db"] == pytest.approx(-decibels(worst_over_phase(RX)[1]), abs=0.01)
    for name in ("loss_db", "iso_db", "iso_2399_db", "iso_2483_db", "return_tx_db", "delivered_tx_min_dbm",
                 "return_tx_2483_db", "vpeak_tx_v"):
        assert figures[name] == pytest.approx(expected[name], abs=0.01)
    for segment in segments():
        assert (tmp_path / f"tx_{segment}.dat").is_file()


def test_centre_phases_alone(tmp_path, capsys):
    write_steps(tmp_path, last=segments()["c180"])
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx", "--centre-only", "--steps")
    assert code == 0, errors
    assert "iso_2399_db" not in figures
    fails(capsys, tmp_path, "tx_e2399.dat", "missing", command=("ring", "--drive", "tx", "--steps"))


def test_receive_run(tmp_path, capsys):
    write_steps(tmp_path, prefix="rx", last=segments()["c180"], terms=RECEIVE)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "ant", "--steps")
    assert code == 0, errors
    assert figures["loss_db"] == pytest.approx(-decibels(worst_over_phase(ANT)[0]), abs=0.01)
    assert figures["iso_ant_tx_db"] == pytest.approx(-decibels(worst_over_phase(RX)[1]), abs=0.01)


@pytest.mark.parametrize("cut", [1, 40, -300])
def test_run_that_ends_off_the_plan(tmp_path, capsys, cut):
    end = segments()["e2483" if cut > 0 else "c180"] - cut * STEP
    write_steps(tmp_path, last=end)
    fails(capsys, tmp_path, "tx_steps.dat", "ends at", command=("ring", "--drive", "tx", "--steps"))


def test_run_that_starts_late(tmp_path, capsys):
    write_steps(tmp_path, start=TM)
    fails(capsys, tmp_path, "tx_steps.dat", "t = 0", command=("ring", "--drive", "tx", "--steps"))


def test_steps_later_than_the_plan(tmp_path, capsys):
    write_steps(tmp_path, late=5 * TM)
    fails(capsys, tmp_path, "tx_c120.dat", command=("ring", "--drive", "tx", "--steps"))


def test_missing_stepped_run(tmp_path, capsys):
    write_centre(tmp_path)
    fails(capsys, tmp_path, "tx_steps.dat", "missing", command=("ring", "--drive", "tx", "--steps"))
