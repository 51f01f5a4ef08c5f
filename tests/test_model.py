import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/centre"
TM = 3 / 2.45e9
FIN = 2.45e9
NODES = 12

# lattice cells tx-ant, ant-rx, s1-m, m-s2 as the model numbers the nodes; winding one a_p to b_p, two b_n to a_n
CELLS = (((0, 1), (2, 3)), ((2, 3), (4, 5)), ((6, 7), (8, 9)), ((8, 9), (10, 11)))
SWITCHES = ((0, 6), (1, 7), (0, 7), (1, 6), (4, 10), (5, 11), (4, 11), (5, 10))

# a lossless ring whose every switch conducts 10 mS at any gate voltage, so it is linear and time-invariant
CROSS = 0.8e-12
SHUNT = 0.3e-12
LEAD = 5e-15
WINDING = 3.3e-9
COUPLING = 0.7
CLOSED = 0.01


def capacitance(cross=CROSS, shunt=SHUNT):
    matrix = np.zeros((NODES, NODES))
    for (a_p, a_n), (b_p, b_n) in CELLS:
        for x, y in ((a_p, b_n), (a_n, b_p)):
            matrix[x, x] += cross
            matrix[y, y] += cross
            matrix[x, y] -= cross
            matrix[y, x] -= cross
        for node in (a_p, a_n, b_p, b_n):
            matrix[node, node] += shunt
    return matrix


def write_case(path, mutual=COUPLING * WINDING, drop=None, garble=None):
    rows = "\n    ".join(" ".join(f"{value:.9e}" for value in row) for row in capacitance())
    lines = {
        "tm": f"tm {TM:.9e}",
        "step": f"step {TM / 480:.9e}",
        "port_ohm": "port_ohm 50",
        "coil": f"coil {WINDING:.9e} {WINDING:.9e} {mutual:.9e} 0 0",
        "lead_cap_end": f"lead_cap_end {LEAD:.9e}",
        "cap": f"cap {rows}",
        "conductance": f"conductance 2 -2.0 4.0 {CLOSED} {CLOSED}",
        "switch_scale": "switch_scale " + " ".join(["1"] * 8),
        "gate_i": f"gate_i 0 {TM / 2:.9e} 5e-11 5e-11 1.2",
        "gate_ib": f"gate_ib {TM / 2:.9e} 0 5e-11 5e-11 1.2",
        "gate_q": f"gate_q {TM / 4:.9e} {3 * TM / 4:.9e} 5e-11 5e-11 1.2",
        "gate_qb": f"gate_qb {3 * TM / 4:.9e} {TM / 4:.9e} 5e-11 5e-11 1.2",
        "clock_start": "clock_start 0",
        "driver_start": "driver_start 0",
    }
    if drop:
        del lines[drop]
    if garble:
        lines[garble] = lines[garble].replace("e-", "x-", 1) if "e-" in lines[garble] else lines[garble] + " x"
    path.write_text("# a test case\n" + "\n".join(lines.values()) + "\n")


def expected(theta_deg, amplitude=0.4472, drive=0):
    # phasor solution of the same network
    omega = 2 * np.pi * FIN
    admittance = 1j * omega * capacitance()
    for (a_p, a_n), (b_p, b_n) in CELLS:
        for node in (a_p, a_n, b_p, b_n):
            admittance[node, node] += 1j * omega * LEAD
    for node in range(6):
        admittance[node, node] += 1 / 50
    for x, y in SWITCHES:
        admittance[np.ix_((x, y), (x, y))] += CLOSED * np.array([[1, -1], [-1, 1]])
    branch = np.linalg.inv(1j * omega * WINDING * np.array([[1, COUPLING], [COUPLING, 1]]))
    for (a_p, a_n), (b_p, b_n) in CELLS:
        incidence = np.zeros((NODES, 2))
        incidence[a_p, 0], incidence[b_p, 0] = 1, -1
        incidence[b_n, 1], incidence[a_n, 1] = 1, -1
        admittance += incidence @ branch @ incidence.T
    emf = amplitude * np.exp(1j * np.radians(theta_deg))
    current = np.zeros(NODES, complex)
    current[drive], current[drive + 1] = emf / 50, -emf / 50
    return np.linalg.solve(admittance, current)


def simulate(tmp_path, params, theta=0, drive=0):
    out = tmp_path / "run.dat"
    return subprocess.run([str(MODEL), f"+params={params}", f"+out={out}", f"+theta={theta}", f"+drive_node={drive}"],
                          capture_output=True, text=True), out


def phasors(path):
    data = np.loadtxt(path, skiprows=1)
    window = data[-8 * 480:]
    time = window[:, 0]
    # sin(wt + theta) has the phasor -j e^{j theta}
    basis = np.exp(-2j * np.pi * FIN * time) * 2 / len(time)
    return 1j * (window[:, 1:].T @ basis)


@pytest.fixture(scope="module", autouse=True)
def built():
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built; run make model")


@pytest.mark.parametrize("theta, drive", [(0, 0), (120, 0), (0, 2)])
def test_linear_ring_matches_phasor_solution(tmp_path, theta, drive):
    params = tmp_path / "ring.params"
    write_case(params)
    done, out = simulate(tmp_path, params, theta, drive)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = phasors(out)
    solved = expected(theta, drive=drive)
    # columns: emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
    for column, node in ((2, 0), (3, 1), (4, 2), (5, 3), (6, 4), (7, 5)):
        ratio = measured[column] / solved[node]
        assert abs(20 * np.log10(abs(ratio))) < 0.02, (column, ratio)
        assert abs(np.degrees(np.angle(ratio))) < 0.5, (column, ratio)


def test_winding_sense_changes_the_answer(tmp_path):
    # the second winding reversed reads -M; the phasor solution with +M must no longer match
    params = tmp_path / "reversed.params"
    write_case(params, mutual=-COUPLING * WINDING)
    done, out = simulate(tmp_path, params)
    assert done.returncode == 0, done.stdout + done.stderr
    ratio = phasors(out)[4] / expected(0)[2]
    assert abs(20 * np.log10(abs(ratio))) > 1.0 or abs(np.degrees(np.angle(ratio))) > 10.0


@pytest.mark.parametrize("change", [{"drop": "cap"}, {"drop": "coil"}, {"drop": "driver_start"},
                                    {"garble": "coil"}, {"garble": "conductance"}, {"garble": "gate_q"}])
def test_short_or_garbled_file_fails(tmp_path, change):
    params = tmp_path / "bad.params"
    write_case(params, **change)
    done, _ = simulate(tmp_path, params)
    assert done.returncode != 0
    if "drop" in change:
        assert f"parameter {change['drop']} missing" in done.stdout + done.stderr


def test_missing_file_fails(tmp_path):
    done, out = simulate(tmp_path, tmp_path / "absent.params")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_drive_at_neither_tx_nor_ant_fails(tmp_path):
    params = tmp_path / "ring.params"
    write_case(params)
    done, _ = simulate(tmp_path, params, drive=4)
    assert done.returncode != 0
    assert "neither tx" in done.stdout + done.stderr


def test_retuned_cells(tmp_path):
    from model.records import blocks, retuned

    params = tmp_path / "ring.params"
    write_case(params)
    found = blocks(retuned(params, -0.1e-12, 25e-15, 1.05))
    cap = np.array(" ".join(found["cap"]).split()[1:], float).reshape(NODES, NODES)
    coil = np.array(found["coil"][0].split()[1:], float)
    assert np.allclose(cap, capacitance(CROSS - 0.1e-12, SHUNT + 25e-15), rtol=0, atol=1e-20)
    assert np.allclose(coil[:3], np.array([1.0, 1.0, COUPLING]) * 1.05 * WINDING, rtol=1e-9)
    assert found["port_ohm"] == ["port_ohm 50"]
