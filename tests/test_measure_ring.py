import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.plan import FM

from test_measure_signals import (ANT, AVAILABLE, EDGE, LEG, RX, TX, decibels, edit_run, measure, worst_over_phase,
                                  write_centre, write_edges, write_ring)


def edge_figures(gains):
    return [-decibels((abs(gains[f"{port}_p"]) ** 2 + abs(gains[f"{port}_n"]) ** 2) * LEG ** 2 / 100 / AVAILABLE)
            for port in ("ant", "rx")]


def test_transmit_figures(tmp_path, capsys):
    write_ring(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors

    worst, best = worst_over_phase(ANT)
    leak = worst_over_phase(RX)[1]
    edge_loss, edge_isolation = edge_figures(EDGE)
    assert figures["loss_db"] == pytest.approx(-decibels(worst), abs=0.01)
    assert figures["loss_best_db"] == pytest.approx(-decibels(best), abs=0.01)
    assert figures["iso_centre_db"] == pytest.approx(-decibels(leak), abs=0.01)
    assert figures["loss_2399_db"] == pytest.approx(edge_loss, abs=0.01)
    assert figures["loss_2483_db"] == pytest.approx(edge_loss, abs=0.01)
    assert figures["iso_2399_db"] == pytest.approx(edge_isolation, abs=0.01)
    assert figures["iso_2483_db"] == pytest.approx(edge_isolation, abs=0.01)
    assert figures["iso_db"] == pytest.approx(min(-decibels(leak), edge_isolation), abs=0.01)
    feedthrough = (abs(ANT["ant_p"][0]) ** 2 + abs(ANT["ant_n"][0]) ** 2) / 100
    assert figures["feedthrough_ant_dbm"] == pytest.approx(decibels(feedthrough / 1e-3), abs=0.01)
    feedthrough = (abs(RX["rx_p"][0]) ** 2 + abs(RX["rx_n"][0]) ** 2) / 100
    assert figures["feedthrough_rx_dbm"] == pytest.approx(decibels(feedthrough / 1e-3), abs=0.01)
    assert figures["vpeak_tx_v"] == pytest.approx(0.9 * LEG / 2, abs=0.002)
    assert figures["return_tx_db"] == pytest.approx(20, abs=0.01)


def test_image_sign_matters_in_the_transmit_case():
    wrong_sign = sum(abs(term[1] + term[2]) ** 2 for term in ANT.values()) / 100 / AVAILABLE
    assert abs(decibels(wrong_sign) - decibels(worst_over_phase(ANT)[0])) > 0.5


def test_vector_names_and_measured_phases(tmp_path, capsys):
    write_ring(tmp_path, thetas=(10, 130.5, 250.3, 190.7), vector_names=True)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["loss_db"] == pytest.approx(-decibels(worst_over_phase(ANT)[0]), abs=0.01)
    assert figures["iso_centre_db"] == pytest.approx(-decibels(worst_over_phase(RX)[1]), abs=0.01)


def test_receive_figures(tmp_path, capsys):
    terms = {"ant_p": (0, LEG / 2, 0), "ant_n": (0, -LEG / 2, 0),
             "rx_p": ANT["ant_p"], "rx_n": ANT["ant_n"], "tx_p": RX["rx_p"], "tx_n": RX["rx_n"]}
    write_centre(tmp_path, prefix="rx", terms=terms)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "ant")
    assert code == 0, errors
    worst, best = worst_over_phase(ANT)
    assert figures["loss_db"] == pytest.approx(-decibels(worst), abs=0.01)
    assert figures["loss_best_db"] == pytest.approx(-decibels(best), abs=0.01)
    assert figures["iso_ant_tx_db"] == pytest.approx(-decibels(worst_over_phase(RX)[1]), abs=0.01)


@pytest.mark.parametrize("worst", ["centre", "2399", "2483"])
def test_isolation_takes_the_worst_of_centre_and_edges(tmp_path, capsys, worst):
    quiet = {**EDGE, "rx_p": 0.004, "rx_n": -0.003}
    loud = {**EDGE, "rx_p": 0.12, "rx_n": -0.1}
    terms = {**TX, **ANT, **RX}
    if worst != "centre":
        terms.update({"rx_p": (0.0005, 0.002, 0.001), "rx_n": (0.0003, -0.002, 0.0015)})
    write_centre(tmp_path, terms=terms)
    write_edges(tmp_path, low=loud if worst == "2399" else quiet, high=loud if worst == "2483" else quiet)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    values = {key: figures[f"iso_{key}_db"] for key in ("centre", "2399", "2483")}
    assert min(values, key=values.get) == worst
    assert figures["iso_db"] == values[worst]


@pytest.mark.parametrize("largest", ["centre", "edge"])
def test_peak_tx_voltage_takes_the_largest_window(tmp_path, capsys, largest):
    centre, edge = (1.3, 1.1) if largest == "centre" else (1.1, 1.3)
    write_centre(tmp_path, terms={**TX, **ANT, **RX, "tx_n": (0, -centre * LEG / 2, 0)})
    write_edges(tmp_path, tx_scale=edge)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["vpeak_tx_v"] == pytest.approx(1.3 * LEG / 2, abs=0.003)


def test_command_line(tmp_path):
    write_ring(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure", "ring", "--drive", "tx", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("loss_db = ")


@pytest.mark.parametrize("stepped", [False, True])
def test_ngspice_output(tmp_path, capsys, stepped):
    cases = Path(__file__).parent / "cases"
    if stepped:
        case = (cases / "resistive_ring_steps.sp").read_text()
        case = case.replace("STEPS_INC", str(cases.parent.parent / "benches" / "inc" / "steps.inc"))
    else:
        case = (cases / "resistive_ring.sp").read_text()
        case = case.replace("foreach phase 000 120 240\n", "foreach phase 000 120 240 180\n")
    deck = tmp_path / "resistive_ring.sp"
    deck.write_text(case)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "ant", *(["--steps"] if stepped else []))
    assert code == 0, errors

    capacitor = 1 / (2j * np.pi * 2.45e9 * 0.5e-12)
    receiver = 50 * capacitor / (50 + capacitor)
    load = 1 / (1 / (20 + receiver) + 1 / 450)
    antenna = LEG * load / (50 + load)
    received = 2 * abs(antenna * receiver / (20 + receiver)) ** 2 / 100
    transmitted = 2 * abs(antenna * 50 / 450) ** 2 / 100
    assert figures["loss_db"] == pytest.approx(-decibels(received / AVAILABLE), abs=0.01)
    assert figures["loss_best_db"] == pytest.approx(figures["loss_db"], abs=0.01)
    assert figures["iso_ant_tx_db"] == pytest.approx(-decibels(transmitted / AVAILABLE), abs=0.01)


def charged_worst(terms, charges, loss):
    theta = np.linspace(0, 2 * np.pi, 7200, endpoint=False)
    legs = np.array([abs(direct * np.exp(1j * theta) + image * np.exp(-1j * theta))
                     for _, direct, image in terms.values()])
    charge = np.array([charges[column] for column in terms])[:, None]
    if loss:
        return -decibels(np.min(np.sum(np.maximum(legs - charge, 0) ** 2, axis=0)) / 100 / AVAILABLE)
    return -decibels(np.max(np.sum((legs + charge) ** 2, axis=0)) / 100 / AVAILABLE)


def port_norm(values):
    return np.sqrt(sum(abs(value) ** 2 for value in values))


def test_second_order_term_is_charged_to_the_isolation(tmp_path, capsys):
    # at 0, 120 and 240 deg a term in 2 theta looks like the image term, and at 180 deg it does not
    receive = {column: (clock, 1.5 * direct, 1.5 * image) for column, (clock, direct, image) in RX.items()}
    extra = {"rx_p": 0.002, "rx_n": -0.002}
    write_centre(tmp_path, terms={**TX, **ANT, **receive},
                 unmodelled=[(column, 2, value) for column, value in extra.items()])
    write_edges(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors

    theta = np.linspace(0, 2 * np.pi, 7200, endpoint=False)
    true = -decibels(np.max(sum(abs(direct * np.exp(1j * theta) + image * np.exp(-1j * theta)
                                    + extra[column] * np.exp(2j * theta)) ** 2
                                for column, (_, direct, image) in receive.items())) / 100 / AVAILABLE)
    seen = {column: (clock, direct, image + extra[column]) for column, (clock, direct, image) in receive.items()}
    uncharged = charged_worst(seen, {column: 0 for column in seen}, loss=False)
    expected = charged_worst(seen, {column: abs(value) for column, value in extra.items()}, loss=False)
    assert uncharged > true + 0.3
    assert expected < true
    assert figures["iso_centre_db"] == pytest.approx(expected, abs=0.01)
    assert figures["iso_penalty_db"] == pytest.approx(uncharged - expected, abs=0.01)
    assert figures["residual_rx_pct"] == pytest.approx(
        100 * port_norm([2 * value for value in extra.values()])
        / (port_norm([term[1] for term in seen.values()]) + port_norm([term[2] for term in seen.values()])), abs=0.01)
    assert figures["loss_db"] == pytest.approx(-decibels(worst_over_phase(ANT)[0]), abs=0.01)
    assert figures["loss_penalty_db"] == pytest.approx(0, abs=1e-3)
    assert figures["residual_ant_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("drive", ["tx", "ant"])
@pytest.mark.parametrize("sign", [1, -1])
def test_third_order_term_is_charged_to_the_loss(tmp_path, capsys, drive, sign):
    # a term in 3 theta is +1 at 0, 120 and 240 deg, where it joins the clock term, and -1 at 180 deg
    extra = {"ant_p": sign * 0.002, "ant_n": -sign * 0.0016j}
    if drive == "tx":
        write_centre(tmp_path, unmodelled=[(column, 3, value) for column, value in extra.items()])
        write_edges(tmp_path)
        loss_port, terms = "ant", ANT
    else:
        receive = {"ant_p": (0, LEG / 2, 0), "ant_n": (0, -LEG / 2, 0), "rx_p": ANT["ant_p"], "rx_n": ANT["ant_n"],
                   "tx_p": RX["rx_p"], "tx_n": RX["rx_n"]}
        extra = {"rx_p": extra["ant_p"], "rx_n": extra["ant_n"]}
        write_centre(tmp_path, prefix="rx", terms=receive,
                     unmodelled=[(column, 3, value) for column, value in extra.items()])
        loss_port, terms = "rx", {"rx_p": ANT["ant_p"], "rx_n": ANT["ant_n"]}
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", drive)
    assert code == 0, errors

    expected = charged_worst(terms, {column: abs(value) for column, value in extra.items()}, loss=True)
    uncharged = -decibels(worst_over_phase(terms)[0])
    assert figures["loss_db"] == pytest.approx(expected, abs=0.01)
    assert figures["loss_penalty_db"] == pytest.approx(expected - uncharged, abs=0.01)
    assert figures["loss_penalty_db"] > 0.1
    assert figures[f"residual_{loss_port}_pct"] == pytest.approx(
        100 * port_norm([2 * value for value in extra.values()])
        / (port_norm([term[1] for term in terms.values()]) + port_norm([term[2] for term in terms.values()])), abs=0.01)


def test_residual_over_the_limit_fails(tmp_path, capsys):
    extra = {"rx_p": 0.0025, "rx_n": 0.002j}
    write_centre(tmp_path, unmodelled=[(column, 3, value) for column, value in extra.items()])
    write_edges(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 1
    residual = 100 * port_norm([2 * value for value in extra.values()]) / (
        port_norm([term[1] for term in RX.values()]) + port_norm([term[2] for term in RX.values()]))
    assert residual > 10
    assert figures["residual_rx_pct"] == pytest.approx(residual, abs=0.01)
    assert f"{residual:.1f}% of |A| + |B| at rx" in errors
    assert "10% limit" in errors


def test_residual_under_the_limit_passes(tmp_path, capsys):
    extra = {"rx_p": 0.0015, "rx_n": 0.0012j}
    write_centre(tmp_path, unmodelled=[(column, 3, value) for column, value in extra.items()])
    write_edges(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert 7 < figures["residual_rx_pct"] < 10


def reflecting(gamma, image=0.0):
    # a TX leg voltage of (1 + gamma) e / 2 and an image term of image e* / 2
    return {"tx_p": (0, (1 + gamma) * LEG / 2, image * LEG / 2), "tx_n": (0, -(1 + gamma) * LEG / 2, -image * LEG / 2)}


@pytest.mark.parametrize("gamma", [0.4, -0.4])
def test_return_loss_of_a_known_reflection(tmp_path, capsys, gamma):
    write_centre(tmp_path, terms={**reflecting(gamma), **ANT, **RX})
    write_edges(tmp_path, tx_scale=1 + gamma)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    for name in ("return_tx_db", "return_tx_2399_db", "return_tx_2483_db"):
        assert figures[name] == pytest.approx(-20 * np.log10(0.4), abs=0.01)


@pytest.mark.parametrize("direct, image", [(0.3, 0.1), (0.1, 0.3)])
def test_return_loss_takes_the_worst_carrier_phase(tmp_path, capsys, direct, image):
    write_centre(tmp_path, terms={**reflecting(direct, image), **ANT, **RX})
    write_edges(tmp_path, tx_scale=0.9)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["return_tx_db"] == pytest.approx(-20 * np.log10(0.4), abs=0.01)


def test_return_loss_at_the_antenna(tmp_path, capsys):
    terms = {"ant_p": (0, 0.6 * LEG / 2, 0), "ant_n": (0, -0.6 * LEG / 2, 0),
             "rx_p": ANT["ant_p"], "rx_n": ANT["ant_n"], "tx_p": RX["rx_p"], "tx_n": RX["rx_n"]}
    write_centre(tmp_path, prefix="rx", terms=terms)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "ant")
    assert code == 0, errors
    assert figures["return_ant_db"] == pytest.approx(-20 * np.log10(0.4), abs=0.01)


def add_lines(folder, added):
    # added: column -> (order of fm, clock, direct, image), the last two rotating with the carrier phase
    for phase in ("c000", "c120", "c240", "c180"):
        rotor = np.exp(1j * np.radians(int(phase[1:])))

        def change(data, header):
            for column, (order, clock, direct, image) in added.items():
                value = clock + direct * rotor + image / rotor
                data[:, header.index(column)] += np.real(value * np.exp(2j * np.pi * order * FM * data[:, 0]))

        edit_run(folder / f"tx_{phase}.dat", change)


def test_common_and_differential_lines_apart(tmp_path, capsys):
    write_ring(tmp_path)
    add_lines(tmp_path, {"ant_p": (4, 0.05, 0, 0), "ant_n": (4, 0.05, 0, 0),
                         "rx_p": (5, 0, 0.01j, 0), "rx_n": (5, 0, -0.01j, 0)})
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["line_ant_cm_4fm_dbm"] == pytest.approx(decibels(0.05 ** 2 / 50 / 1e-3), abs=0.01)
    assert figures["line_rx_dm_5fm_dbm"] == pytest.approx(decibels(0.02 ** 2 / 200 / 1e-3), abs=0.01)
    assert figures["line_ant_dm_4fm_dbm"] < -150
    assert figures["line_rx_cm_5fm_dbm"] < -150
    assert figures["line_ant_cm_max_dbm"] == figures["line_ant_cm_4fm_dbm"]
    assert figures["line_rx_dm_max_dbm"] == figures["line_rx_dm_5fm_dbm"]
    assert "line_ant_dm_3fm_dbm" not in figures
    assert "line_ant_cm_3fm_dbm" in figures


@pytest.mark.parametrize("direct, image", [(0.012, 0.004), (0.004, 0.012)])
def test_lines_take_the_worst_carrier_phase(tmp_path, capsys, direct, image):
    write_ring(tmp_path)
    add_lines(tmp_path, {"ant_p": (1, 0, direct, image * 1j), "ant_n": (1, 0, -direct, -image * 1j)})
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    assert figures["line_ant_dm_1fm_dbm"] == pytest.approx(decibels((2 * 0.016) ** 2 / 200 / 1e-3), abs=0.01)


def test_power_the_source_delivers(tmp_path, capsys):
    write_centre(tmp_path, terms={**reflecting(0.4), **ANT, **RX})
    write_edges(tmp_path, tx_scale=1.4)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 0, errors
    for name in ("delivered_tx_min_dbm", "delivered_tx_max_dbm", "delivered_tx_2399_dbm", "delivered_tx_2483_dbm"):
        assert figures[name] == pytest.approx(decibels(AVAILABLE * (1 - 0.4 ** 2) / 1e-3), abs=0.01)


@pytest.mark.parametrize("source_ohms", [92.86, 26.92])
def test_a_mismatched_source(tmp_path, capsys, source_ohms):
    # the port stays 50 ohm a leg, so the source sees a reflection of 0.3 against its own resistance
    gamma = (50 - source_ohms) / (50 + source_ohms)
    write_centre(tmp_path, terms={**reflecting(gamma), **ANT, **RX})
    write_edges(tmp_path, tx_scale=1 + gamma)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx", "--source-ohms", str(source_ohms))
    assert code == 0, errors
    own = AVAILABLE * 50 / source_ohms
    assert figures["return_tx_db"] == pytest.approx(-20 * np.log10(0.3), abs=0.02)
    assert figures["delivered_tx_min_dbm"] == pytest.approx(decibels(own * 0.91 / 1e-3), abs=0.01)
    assert figures["loss_db"] == pytest.approx(-decibels(worst_over_phase(ANT)[0] * source_ohms / 50), abs=0.01)


def test_source_resistance_must_be_positive(tmp_path, capsys):
    write_ring(tmp_path)
    code, _, errors = measure(capsys, tmp_path, "ring", "--drive", "tx", "--source-ohms", "0")
    assert code == 1
    assert "positive" in errors


def test_centre_alone(tmp_path, capsys):
    write_centre(tmp_path)
    code, figures, errors = measure(capsys, tmp_path, "ring", "--drive", "tx", "--centre-only")
    assert code == 0, errors
    assert figures["iso_db"] == figures["iso_centre_db"]
    assert "iso_2399_db" not in figures
    code, _, errors = measure(capsys, tmp_path, "ring", "--drive", "tx")
    assert code == 1
    assert "tx_e2399.dat: missing" in errors


@pytest.mark.parametrize("carrier", [2.40e9, 2.48e9])
def test_a_clock_that_tracks_the_carrier(tmp_path, carrier):
    # the runs hold the carrier at 3 fm of their own clock; the default plan of 2.45 GHz must not read them
    modulation = carrier / 3
    time = np.arange(12 * 16) / (16 * modulation)
    for theta in (0, 120, 240, 180):
        rotor = np.exp(1j * np.radians(theta))
        signals = {"emf_p": LEG * rotor, "emf_n": -LEG * rotor}
        for column, (clock, direct, image) in {**reflecting(-0.2), **ANT, **RX}.items():
            signals[column] = clock + direct * rotor + image / rotor
        columns = {name: np.real(value * np.exp(2j * np.pi * carrier * time)) for name, value in signals.items()}
        np.savetxt(tmp_path / f"tx_c{theta:03d}.dat", np.column_stack([time] + list(columns.values())),
                   header=" ".join(["time"] + list(columns)), comments="")

    command = [sys.executable, "-m", "measure", "ring", "--drive", "tx", "--centre-only", "--dir", str(tmp_path)]
    tracked = subprocess.run(command, capture_output=True, text=True,
                             env={**os.environ, "DIPRING_CARRIER_HZ": repr(carrier)})
    assert tracked.returncode == 0, tracked.stderr
    figures = dict(line.split(" = ") for line in tracked.stdout.splitlines())
    assert float(figures["loss_db"]) == pytest.approx(-decibels(worst_over_phase(ANT)[0]), abs=0.01)
    assert float(figures["iso_db"]) == pytest.approx(-decibels(worst_over_phase(RX)[1]), abs=0.01)

    fixed = subprocess.run(command, capture_output=True, text=True,
                           env={key: value for key, value in os.environ.items() if key != "DIPRING_CARRIER_HZ"})
    assert fixed.returncode == 1
