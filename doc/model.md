# dipring real-number model

`model/circulator.sv` is a real-number SystemVerilog model of the circulator. It integrates the ring's node
equations at a fixed step and is used where a transistor run would be too long: the band sweep, the spectrum,
the duty-cycle sweep and the sequencer's testbench. It runs in Icarus and in Verilator with the same samples;
the benches build it with Verilator (`make model`), which is some 300 times faster.

## Equations

The ring has twelve nodes, the six port legs and the six inner nodes of the non-reciprocal branch. With v the
node voltages and i_c the two winding currents of coil pair c,

    C dv/dt + G_sw(t) v + G_port v + sum_c A_c i_c = i_tx
    M_c di_c/dt + R_c i_c = A_c' v

where C is the core's capacitance matrix with the coil leads added on its diagonal, G_port holds 1/(50 ohm) on
each TX, ANT and RX leg, i_tx is the Norton current of the two sources at TX (or at ANT, with `+drive_node=2`), A_c maps a pair's windings onto
their end nodes (winding one from a_p to b_p, winding two from b_n to a_n), and M_c = [[L1, M], [M, L2]],
R_c = diag(R1, R2). Each quad is a commutator of four switches. A switch conducts

    g = s * g_table(v_gate(t) - (v_a + v_b) / 2)

where g_table is the measured conductance against gate overdrive over the channel's mean voltage and s the
switch's own scale. Its off capacitance is in C. Each gate is a trapezoid over one modulation period, from its
own mid-rail rise and fall times, 10-to-90% edge times and high level, so every phase keeps its duty cycle and
its spacing from I. The equations are integrated by second-order Gear at h = Tm/480 (2.55 ps). The switch
overdrive is taken from the voltages extrapolated from the two previous steps, so each step is one linear
solve of twelve unknowns.

Not modelled: the charge that the gate edges couple into the ring (clock feedthrough, which the transistor
runs show at -68 to -75 dBm at ANT), the body effect during an edge apart from what the table holds at the
gate's high level, and the junctions' conduction on large negative swings.

## Parameters

The model bench makes its own block runs at the corner it is judging, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the core is the netlist that signoff simulates (the joined extraction of the layout) and
nothing is typed in from a schematic.

| parameter | block run | deck |
|---|---|---|
| capacitance matrix C | `rfcore` with its phases held in both states, twelve .ac drives at 2.45 GHz; a switch's own pair is taken from the state that opens it, and each node keeps the capacitance to ground of the held states | `benches/model_core.sp` |
| g_table, switch scales | the same held core, dc steps of +-1 mV across a closed switch against common-mode voltage; scales from the real part at the carrier | `benches/model_core.sp` |
| gate edges, duty, I-to-Q spacing, levels | `clkrx`, `qdiv` and `rfcore` with every ring node in 50 ohm, the four gate nodes over the last periods, leaving out an edge cut by the start or end of that record | `benches/model_clock.sp` |
| wake-up delays | the same run: clk_i after the divider's release, the drivers' supply after drv_en | `benches/model_clock.sp` |
| L1, L2, M, R1, R2, lead capacitance | one `coil2` with the ring's own values, .ac at 2.45 GHz | `benches/model_coil.sp` |

`model/parameters.py` reads the runs and writes the parameter file. The model refuses a file with a missing,
repeated, unknown or unreadable entry.

## Agreement with the transistors

The bench `model` (`benches/circulator_model.py`) makes the block runs, runs the model at the carrier phases 0,
120, 240 and 180 degrees, runs the transistor centre of `ring_tx` at the same four phases, and measures both with
the same code as `ring_tx`. It prints il_error_db, the difference of the worst-phase TX-to-ANT loss, which the
specification holds to 0.5 dB at every corner. Figures from the whole `signoff run signoff/dipring.toml` on the
extracted core:

| corner | model loss (dB) | transistor loss (dB) | il_error_db | model isolation (dB) | transistor isolation (dB) |
|---|---|---|---|---|---|
| tt | 3.27 | 3.33 | 0.057 | 20.92 | 19.59 |
| ss_cold | 3.50 | 3.53 | 0.034 | 18.64 | 20.00 |
| ss_hot | 3.57 | 3.61 | 0.034 | 18.83 | 20.65 |
| ff_hot | 3.29 | 3.37 | 0.083 | 18.62 | 18.00 |

The centre isolation agrees less well, to 1.82 dB (ss_hot), and the model reads it low at both slow corners and
high at tt and ff_hot; no row holds the model to it. With the drivers' enable gate on vdrv the largest difference
was 1.15 dB (ss_cold). With the earlier drivers, whose gates fell in 60% of their rise time, the slow corners
were 2.1 and 2.7 dB apart. The difference lies in the direct term A at RX. With the enable gate on vdrv, the model's A differed from the
transistors' by nearly the same phasor at every corner, 45 to 49 dB under the TX source voltage, while the folded
image B agreed to 0.8 dB. Most of it comes from g_table, which is taken with the gate held high and the channel
swept, so at an overdrive x it carries the body effect of a channel at vdrv - x. During an edge the channel sits
near 0 V, where a switch at ss_cold conducts 15.5 mS at 0.55 V of overdrive against 5.0 mS in the table, so the
model's switches close late and open early. On windings of 3.3 nH and the earlier drivers, given a table against
gate and channel voltage, swept on one kit switch of 240 um at each corner, the model with the parameters of these
runs reads 20.51 dB at ss_cold and 21.74 dB at ss_hot, 0.9 dB under the transistors, and its loss agrees to 0.02 dB
at every corner. The gates are not the cause, because the model driven by the gate waveforms of the transistor run
itself moves by less than 0.1 dB. Such a table needs a block run that sweeps the gate level as well, which
`benches/model_core.sp` does not make, so it is not yet part of the model.

With the planted fault that winds coil2's second winding the wrong way, the model's loss at tt moved from 3.31 to
13.61 dB and the transistors' from 3.38 to 13.73 dB (windings of 3.3 nH, earlier drivers), so the model follows
the coil through its block run.

## Records

These runs are too long for CI on transistors, so they are make targets on the model at the typical corner's
parameters, `tests/cases/model_tt.params` (written by `make model-params` from the model bench's block runs
at tt on the extracted core). Each prints a table and writes build/records/NAME.csv.

`make model-band`: loss and isolation across 2.38 to 2.52 GHz. Off the centre each tone lies on a grid of fm/64
with a window of 64 Tm, or on the band-edge grids of `ring_tx`, and its image through the quads lands on
another bin, so one carrier phase serves; at 2.45 GHz the image folds onto the tone and the figure is the
worst over carrier phase.

| tone (GHz) | loss (dB) | isolation (dB) |
|---|---|---|
| 2.3862 | 3.11 | 45.45 |
| 2.3990 | 3.13 | 45.20 |
| 2.4117 | 3.15 | 44.91 |
| 2.4245 | 3.17 | 44.58 |
| 2.4372 | 3.19 | 44.20 |
| 2.4500 | 3.27 | 20.92 |
| 2.4628 | 3.23 | 43.33 |
| 2.4755 | 3.26 | 42.85 |
| 2.4827 | 3.27 | 42.56 |
| 2.4883 | 3.28 | 42.33 |
| 2.5010 | 3.31 | 41.80 |
| 2.5138 | 3.33 | 41.24 |

The model puts the band-edge isolation between 41.2 and 45.5 dB, where `ring_tx` on transistors reads 32.9 and
32.1 dB at tt, so the model's edge isolation is not to be used as a figure of the circuit. Most of the
difference comes from the switch table, as at the centre (Agreement with the transistors); on windings of 3.3 nH,
where the model read about 50 dB at the edges against 34.0 and 33.4 dB on transistors, the table against gate
and channel voltage brought it to 36.6 and 35.8 dB. At the centre, where the folded image dominates, the two
agree to about 1.3 dB at tt.

`make model-spectrum`: the lines at ANT and RX up to 10 GHz for a 0 dBm tone at 2.45 GHz, each the worst over
carrier phase, against the available TX power. The products of the switched branch sit at fin +- 2fm and
fin +- 4fm; fin - 4fm is -fm and lands on the same line as fin - 2fm.

| line | frequency (GHz) | ANT (dBc) | RX (dBc) |
|---|---|---|---|
| fin - 2fm and fin - 4fm | 0.817 | -19.2 | -13.7 |
| 2 fm | 1.633 | -58.6 | -50.8 |
| fin | 2.450 | -3.2 | -20.9 |
| 4 fm | 3.267 | -55.1 | -50.0 |
| fin + 2fm | 4.083 | -18.1 | -14.0 |
| 6 fm | 4.900 | -53.7 | -49.0 |
| fin + 4fm | 5.717 | -20.1 | -20.4 |
| 8 fm | 6.533 | -56.8 | -51.1 |
| fin + 6fm | 7.350 | -30.6 | -28.5 |
| 10 fm | 8.167 | -52.4 | -49.3 |
| fin + 8fm | 8.983 | -29.5 | -27.1 |
| 12 fm | 9.800 | -53.5 | -50.9 |

`make model-duty`: loss and isolation at 2.45 GHz, worst over carrier phase, with the duty cycle of I and Q set
from 45 to 55% and each complement sharing its phase's edges, as the divider's outputs do.

| duty of I and Q (%) | loss (dB) | isolation (dB) |
|---|---|---|
| 45 | 3.44 | 22.67 |
| 46 | 3.39 | 21.75 |
| 47 | 3.36 | 21.00 |
| 48 | 3.33 | 20.45 |
| 49 | 3.31 | 20.11 |
| 50 | 3.31 | 20.01 |
| 51 | 3.31 | 20.13 |
| 52 | 3.33 | 20.45 |
| 53 | 3.36 | 20.99 |
| 54 | 3.39 | 21.73 |
| 55 | 3.44 | 22.66 |

A duty error costs loss and, in this model, raises the centre isolation slightly. The clock chain holds the
duty to 49.1 to 49.5% over the corners (the model bench's `duty_i_pct` and `duty_q_pct`).

`make match-trade`: the trade of port match against isolation. The model bench runs at tt and ff_hot for their
parameters, and each point of a grid adds a change of every cell's cross capacitance, end shunts and windings to
the parameter file, then runs the centre at four carrier phases driven at TX and at ANT and both band-edge tones.
It prints loss, the worst isolation over centre and edges, the TX and ANT return loss and the ANT-to-TX isolation
of each point within 1 dB of the unchanged isolation, and writes every point to build/records/match-CORNER.csv.
The run on the cells of 3.3 nH windings and its transistor checks are in `doc/notes/port-match-trade.rst`.
