import numpy as np
import pytest

from model import parameters

TM = parameters.TM
STEP = 1e-12
END = 30e-9
HIGH = 1.05
END_ON_Q = 0.4e-9 + 24.25 * TM + 20e-12


def trapezoid(time, rise, fall, rise_ramp, fall_ramp):
    # mid-rail rise and fall instants each period, linear ramps of the given 0 to 100% length
    fall = rise + (fall - rise) % TM
    points, levels = [], []
    for period in range(-1, int(END / TM) + 2):
        shift = period * TM
        points += [rise + shift - rise_ramp / 2, rise + shift + rise_ramp / 2,
                   fall + shift - fall_ramp / 2, fall + shift + fall_ramp / 2]
        levels += [0.0, HIGH, HIGH, 0.0]
    return np.interp(time, points, levels)


def step(time, instant):
    return np.interp(time, [instant - 5e-12, instant + 5e-12], [0.0, HIGH])


def gate_record(folder, gates, end=END):
    time = np.arange(0.0, end + STEP / 2, STEP)
    columns = [time] + [trapezoid(time, *gates[gate]) for gate in parameters.GATES]
    columns += [step(time, 11e-9), step(time, 2e-9), step(time, 10e-9)]
    np.savetxt(folder / "gates.dat", np.column_stack(columns), header="time gi gib gq gqb vdrv_sw clk_i drv_en")
    return time


def origin(end=END):
    # I rises at 0.4 ns plus whole periods; the edges are referred to its first rise in the last 3.5 periods
    rises = 0.4e-9 + TM * np.arange(40)
    return rises[rises > end - 3.5 * TM][0]


def circular(difference):
    return (difference + TM / 2) % TM - TM / 2


def slow_corner(rise_ramp, fall_ramp):
    # Ib falls 9 ps after I rises, so its fall edge straddles the cut at I's rise
    return {
        "gi": (0.4e-9, 0.4e-9 + 0.506 * TM, rise_ramp, fall_ramp),
        "gib": (0.4e-9 + 0.5 * TM, 0.4e-9 + 9e-12, rise_ramp * 1.1, fall_ramp * 0.9),
        "gq": (0.4e-9 + 0.25 * TM, 0.4e-9 + 0.76 * TM, rise_ramp, fall_ramp),
        "gqb": (0.4e-9 + 0.74 * TM, 0.4e-9 + 0.26 * TM, rise_ramp, fall_ramp),
    }


@pytest.mark.parametrize("rise_ramp, fall_ramp", [(125e-12, 79e-12), (79e-12, 125e-12)])
@pytest.mark.parametrize("end", [END, END_ON_Q])
def test_edges_on_the_cut_read_whole(tmp_path, rise_ramp, fall_ramp, end):
    # END_ON_Q ends the record 20 ps after a mid-rail crossing of Q's rise
    gates = slow_corner(rise_ramp, fall_ramp)
    gate_record(tmp_path, gates, end)
    found = parameters.clocks(tmp_path, 1.2)["gates"]
    for gate, (rise, fall, rise_time, fall_time) in gates.items():
        read = found[gate]
        assert abs(circular(read[0] - (rise - origin(end)))) < 1e-12, (gate, "rise", read)
        assert abs(circular(read[1] - (fall - origin(end)))) < 1e-12, (gate, "fall", read)
        assert read[2] == pytest.approx(rise_time, rel=0.02), (gate, "rise time", read)
        assert read[3] == pytest.approx(fall_time, rel=0.02), (gate, "fall time", read)
        assert read[4] == pytest.approx(HIGH, rel=1e-3)


def test_wake_up_delays(tmp_path):
    gate_record(tmp_path, slow_corner(125e-12, 79e-12))
    found = parameters.clocks(tmp_path, 1.2)
    assert found["clock_start"] == pytest.approx(1e-9, abs=1e-12)
    assert found["driver_start"] == pytest.approx(1e-9 + 4e-12, abs=1e-12)


def test_missing_record_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="not written"):
        parameters.clocks(tmp_path, 1.2)


def test_garbled_record_fails(tmp_path):
    gate_record(tmp_path, slow_corner(125e-12, 79e-12))
    lines = (tmp_path / "gates.dat").read_text().splitlines()
    lines[-500] = lines[-500].replace("e", "x", 1)
    (tmp_path / "gates.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.ParameterError, match="unreadable"):
        parameters.clocks(tmp_path, 1.2)


def test_not_a_number_fails(tmp_path):
    gate_record(tmp_path, slow_corner(125e-12, 79e-12))
    data = np.loadtxt(tmp_path / "gates.dat", skiprows=1)
    data[-500, 2] = np.nan
    np.savetxt(tmp_path / "gates.dat", data, header="time gi gib gq gqb vdrv_sw clk_i drv_en")
    with pytest.raises(parameters.ParameterError, match="not a number"):
        parameters.clocks(tmp_path, 1.2)


def test_gate_that_stops_fails(tmp_path):
    time = gate_record(tmp_path, slow_corner(125e-12, 79e-12))
    data = np.loadtxt(tmp_path / "gates.dat", skiprows=1)
    data[time > END - 2.2 * TM, 3] = HIGH
    np.savetxt(tmp_path / "gates.dat", data, header="time gi gib gq gqb vdrv_sw clk_i drv_en")
    with pytest.raises(parameters.ParameterError, match="gq has fewer than two whole"):
        parameters.clocks(tmp_path, 1.2)


# a held core: every node 400 fF to ground, 130 fF across an open switch and 110 fF across a closed one
GROUND = 400e-15
OPEN = 130e-15
CLOSED = 110e-15
SWITCH = 0.33


def held_core(folder, vdrv=1.08):
    for state, closed in ((1, parameters.STRAIGHT), (0, parameters.CROSS)):
        admittance = np.diag(np.full(len(parameters.PINS), 1j * parameters.OMEGA * GROUND))
        for a, b in parameters.SWITCHES:
            if (a, b) in closed:
                element = SWITCH + 1j * parameters.OMEGA * CLOSED
            else:
                element = 1j * parameters.OMEGA * OPEN
            admittance[a, a] += element
            admittance[b, b] += element
            admittance[a, b] -= element
            admittance[b, a] -= element
        for column, pin in enumerate(parameters.PINS):
            currents = -admittance[:, column]
            row = np.column_stack([currents.real, currents.imag]).ravel()
            np.savetxt(folder / f"ac_{state}_{pin}.dat", [[parameters.CARRIER, *row]], header="frequency currents")

    common = np.arange(vdrv + 0.1, -0.5, -0.01)
    gate = np.full_like(common, vdrv)
    conductance = SWITCH * np.clip(gate - common - 0.4, 0, None) / (vdrv - 0.4)
    for step, sign in (("1m", 1), ("-1m", -1)):
        current = -sign * 1e-3 * conductance
        columns = [common, current, current, gate, gate, 0 * gate, 0 * gate]
        np.savetxt(folder / f"dc_1_{step}.dat", np.column_stack(columns), header="vcm currents gates")


def test_open_switch_capacitance_keeps_the_ground_capacitance(tmp_path):
    held_core(tmp_path)
    capacitance = parameters.core(tmp_path, 1.08)["cap"]
    for a, b in parameters.SWITCHES:
        assert capacitance[a, b] == pytest.approx(-OPEN, abs=1e-18)
    # each switch's ends see 400 fF to ground and the switch's other end in either state
    assert capacitance.sum(axis=1) == pytest.approx(np.full(len(parameters.PINS), GROUND), abs=1e-18)
