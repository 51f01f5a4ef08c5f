# dipring

dipring is a hard RF macro on IHP SG13G2 that lets the transmitter and the receiver of a 2.45 GHz RFID
reader share one antenna. It is a switched all-pass circulator after Naghavi et al., "A Compact and Wideband
mmWave Passive CMOS Circulator Based on Switched All-Pass Networks" (IEEE Microwave and Wireless Technology
Letters, 2024, Section II), scaled to 2.40 to 2.48 GHz. A ring of three branches joins the TX, ANT and RX ports.
Two reciprocal branches are first-order lattice all-pass cells of -90 degrees, and the non-reciprocal branch holds
a switch quad at each end with two cascaded lattice cells between them, switched at fm = fin/3 = 816.7 MHz. All
four lattice cells are identical, and their shunt capacitors absorb the switch parasitics.

```
  clk_in ─► clkrx ─clk,clkb─► qdiv ─I,Ib,Q,Qb─┐          clk_i ◄─ buffered tap of I
  en ─► seq ─ rx_on, div_run, drv_en, ready    │
                         rfcore (drawn) ───────▼────────────────────────────────────
                         hdr ─► swdrv ×4 ─► swquad_tx (Q), swquad_rx (I); latcap ×4
  tx ──┬── cell ── ant ── cell ──┬── rx          cell = coil2 (outside the core) + latcap
       └── swquad_tx ─ cell ─ cell ─ swquad_rx ┘
```

## Results

Every figure in the first table comes from one whole `signoff run signoff/dipring.toml` on the extracted core:
`rfcore` as Magic's capacitance extraction of its layout with the fingers joined, the receiver and divider as
transistors from their schematics, the coils as the lumped `coil2` model with estimated leads, and the
sequencer as RTL in co-simulation (as kit transistors in `pdown`). signoff labels these rows "met on the
schematic" because `clkrx`, `qdiv` and the kit cells have no layout; its notes list those cells, and `rfcore` is
not among them. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 70 C) and ff_hot
(1.32 V, 70 C), with both supplies at the corner voltage, and mismatch is ten fixed-seed samples at tt.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| TX-to-ANT loss at 2.45 GHz, worst carrier phase | <= 6.0 dB | 3.33 dB | 3.61 dB | ss_hot |
| TX-to-RX isolation, 2.3990 / 2.450 / 2.4827 GHz | >= 15 dB | 32.9 / 19.6 / 32.1 dB | 18.0 dB (2.450 GHz) | ff_hot |
| TX-to-RX isolation with mismatch, 10 samples | >= 15 dB | | 19.31 dB | tt sample 6 |
| ANT-to-RX loss at 2.45 GHz, worst carrier phase | <= 6.0 dB | 3.33 dB | 3.62 dB | ss_hot |
| wake-up, en to settled loss and isolation and ready | <= 150 ns | 65.3 ns | 69.3 ns | ss_cold |
| power-down current, equal and split supplies | <= 4 uA | | 1.10 uA | ff_hot |
| active power from vdd and vdrv | <= 20 mW | 7.98 mW | | |
| ANT spur from 20 mVpp at fm/64 on vdrv, largest line from fm/64 to 8 fm, worst phase | <= -35 dBc | -46.9 dBc (5.704 GHz) | -39.2 dBc (4.071 GHz) | ss_cold |
| the same with vdd at 1.32 V and vdrv at 1.08 V, ss_cold and ss_hot | <= -35 dBc | | -39.3 dBc (5.704 GHz) | ss_cold |
| clock receiver start-up to full swing and 45 to 55% duty | <= 60 ns | 11.0 ns | 15.3 ns | ss_hot |
| phase margin of the receiver's self-bias loop | >= 45 deg | 113.1 deg | 108.8 deg | ff_hot |
| TX-to-ANT IIP3, two tones (stretch) | >= +12 dBm | +30.7 dBm | | |
| TX-to-ANT loss, real-number model against the transistors | <= 0.5 dB | 0.057 dB | 0.083 dB | ff_hot |
| sequencer bench around the model, failures | 0 | 0 | | Verilator |
| sequencer reset test, unknown outputs | 0 | 0 | | Icarus |
| sequencer setup slack, slow and fast, 5% derate | >= 0 ns | | 0.108 ns | slow |
| sequencer hold slack, slow and fast, 5% derate | >= 0 ns | | 0.124 ns | fast |
| routed sequencer, violations | 0 | | 0 | |
| drawn core: DRC errors, LVS, power-down current (`signoff/rfcore.toml`) | 0, match, <= 4 uA | | 0, match, 0.51 uA | ff_hot |

The same run prints the figures that no row of the specification holds. The TX port is the poorly matched one
(the datasheet's Port match).

| figure | tt | worst | where |
|---|---|---|---|
| TX return loss at 2.45 GHz, worst carrier phase | 5.74 dB | 5.74 dB | tt |
| TX return loss at the edge tones | 7.17, 7.12 dB | 7.07 dB | ff_hot |
| ANT return loss at 2.45 GHz, worst carrier phase | 16.58 dB | 13.93 dB | ss_cold |
| ANT-to-TX isolation at 2.45 GHz, worst carrier phase | 8.71 dB | 7.80 dB | ss_cold |
| largest common-mode line at ANT and RX, fm to 8fm | -26.8, -24.3 dBm | -25.8, -23.0 dBm | ff_hot |
| largest differential line at ANT and RX other than the tone | -19.2, -13.8 dBm | -18.7, -13.0 dBm | ff_hot |
| gate rise and fall, 10 to 90%, largest difference | 0.8% | 8.65% | ff_hot |

On the previous core (windings of 3.3 nH and the earlier drivers), the same benches on the schematic (`signoff
sim signoff/dipring.toml ring_tx ring_rx spur pdown --schematic`, every corner) gave the core's wiring its cost.
The schematic leaves hold no wire loads, so this schematic has no wiring inside the core at all. The comparison
was not repeated on the present core.

| worst over the four corners | extracted | schematic |
|---|---|---|
| TX-to-ANT loss | 3.63 dB (ss_hot) | 3.59 dB (ss_hot) |
| TX-to-RX isolation | 18.75 dB (ff_hot, centre) | 18.92 dB (ff_hot, centre) |
| ANT-to-RX loss | 3.63 dB (ss_hot) | 3.62 dB (ss_hot) |
| ANT spur, carrier sidebands fin +- 16 fm/64 only | -54.2 dBc (ss_cold) | -50.5 dBc (ss_cold) |
| power-down current, 15 to 20 ns window | 1.284 uA (ff_hot) | 1.285 uA (ff_hot) |
| wake-up at tt (`signoff sim ... wakeup --corner tt`) | 65.35 ns | 65.34 ns |

Ten mismatch samples of `ring_tx` at ff_hot, the corner of the lowest centre isolation, gave 17.85 to 18.13 dB on
the extracted core (`make ring-mismatch-fast`). The benches simulate the
capacitance extraction. Magic's resistance extraction puts 0.598 to 0.661 ohm of wiring in series with each switch
path, over the 0.5 ohm budget after three redraws (`make rf-resistance`, `doc/notes/layout-rfcore.rst`). `ring_tx`
on the resistance extraction of the core before its source buses were set 5 um apart, with the drivers' enable gate
still on vdrv, read 4.61 dB loss and 24.72 dB centre isolation at ss_hot with every wire resistor times 2.22, and
3.92 dB and 18.45 dB at ff_hot, centre phases only.

The fourth carrier phase moved the worst case by at most 0.014 dB of loss (ANT to RX, ss_cold) and 0.11 dB of
isolation (ss_hot), with residuals up to 2.5% of |A| + |B| at RX against the 10% limit. The `iip3` bench drives
the two tones at -9 and -3 dBm a tone and reads +30.7 dBm at tt, from IM3 slopes of 3.04 and 3.08 dB a dB, with the
product at bin 188 20.7 dB above the floor at -9 dBm against the 20 dB that it asks. The level sweep at tt (`make
iip3-sweep`, two tones from -12 to +6 dBm a tone in 3 dB steps, reltol 1e-5) reads slopes of 2.88 to 3.19 dB a dB
up to -3 dBm a tone and takes +30.9 dBm from -12 and -6 dBm; from -3 to +3 dBm they rise 5.2 to 6.7 dB a dB, and
the intercept read at each level falls from +31.2 dBm at -12 dBm a tone to +19.6 dBm at +6 dBm, so the figure holds
for tones up to about -3 dBm. The slopes of 2.2 to 2.4 read earlier at reltol 1e-4 came from the simulator's step
control, not from the circuit (note "IM3 slope of the intercept bench").

The power-down current is averaged over 40 whole periods of the running clock; the comparison with the schematic
was made with the earlier 15 to 20 ns window, which read high (`doc/notes/pdown-window.rst`).

Runs outside CI, each recorded in `doc/notes/` or the datasheet, on the present core: the crossed corners with
`ring_tx` and `ring_rx` (`make crossed`, every row held, lowest isolation 18.26 dB at ss, 1.32 V, -20 C with slow
passives, `doc/notes/crossed-corners.rst`), the spur, loss and isolation with the supplies split both ways at
ss_cold and ss_hot (`signoff sim signoff/dipring.toml spur ring_tx --at vdd=1.32` and `--at vdrv=1.32`, worst spur
-39.3 dBc and lowest isolation 17.24 dB, note "ANT spur from the driver supply's ripple"), the mismatch of the
clock chain at ss_cold (`make clock-mismatch-slow`, where the 12 ps I/Q timing budget is missed), the ten mismatch
samples at ff_hot, the coil tolerance at ff_hot (`make coil-tolerance`, every case met both rows, worst isolation
17.24 dB at L +5%), the mismatched TX source and the tracking clock (`make source-mismatch`, `make
tracking-clock`, every case met both rows), the model's records (`make model-params`, `model-band`,
`model-spectrum`, `model-duty`), the datasheet's curves (`make datasheet-plots`), the power-up of the whole macro
with en low (`make powerup`, every output low at every corner, `doc/notes/powerup.rst`), the switch paths'
wiring resistance and the ring nodes' admittance (the `rf_path` and `ring_nodes` steps of `make rf-resistance`) and
the IIP3 level sweep (`make iip3-sweep`). On the core before its source buses were set 5 um apart and the drivers'
enable gate moved to vdd, with the same devices, cells and windings: `ring_tx` on the resistance extraction (`make
rf-resistance`). On the core before the switch quads were redrawn,
with the same cells: the trade of port match against isolation and its two ends on transistors (`make
match-trade`, `make match-ends`, run on windings of 3.3 nH before the windings were chosen). On earlier cuts:
mismatch of the clock chain at ff_hot (`make clock-mismatch-fast`). The band sweep, the spectrum to 10 GHz and the
duty-cycle sweep are records of the real-number model (`doc/model.md`). `signoff/pending` lists every figure not
yet met.

The datasheet is `doc/datasheet.md`, and the real-number model, its parameters and its records are described in
`doc/model.md`.

## Ports

| port | direction | description |
|---|---|---|
| tx_p, tx_n | in | transmitter, 0 dBm available, 50 ohm a leg |
| ant_p, ant_n | inout | antenna, 50 ohm a leg |
| rx_p, rx_n | out | receiver, 50 ohm a leg |
| clk_in | in | 1.633 GHz sine (2 fm) from a 50 ohm source, 0 dBm, terminated on chip |
| en | in | 1.2 V CMOS enable, asynchronous; must be low while the supplies ramp |
| ready | out | high once the circulator has settled |
| vdd | supply | 1.08 to 1.32 V for the receiver, divider, sequencer and the drivers' enable gates |
| vdrv | supply | 1.08 to 1.32 V for the switch drivers behind the header, independent of vdd |
| vss | ground | substrate and all returns |

## Circuit

The ring is balanced, and each leg of every port is referenced to 50 ohm to ground, so the differential
reference is 100 ohm. Signals circulate TX to ANT to RX. The quad at RX is driven by the leading phase I and
the quad at TX by the lagging phase Q, a quarter of Tm later. In each quad the straight pair closes on the
true phase and the cross pair on its complement, so the quad multiplies the signal by a square wave of
plus and minus one.

| block | kind | content |
|---|---|---|
| `swquad` | xschem leaf | four sg13_lv_nmos switches of 240 um at 0.13 um, body at vss (on-resistance in the datasheet) |
| `latcap` | xschem leaf | two cross arms of 0.8 pF, each two cap_cmim of 16.2 um with their plates swapped, and 58 fF end shunts |
| `swdrv` | xschem leaf | NAND enable gate on vdd and three inverters on the switched vdrv into about 1 pF of switch gates, the last a 132 um PMOS and a 31.5 um NMOS for equal rise and fall, vdd-domain pull-down |
| `hdr` | xschem leaf | 384 um sg13_lv_pmos header from vdrv, its gate driven from vdrv, 15 pF cap_cmim on the rail |
| `rfcore` | SPICE, drawn | two `swquad`, four `latcap`, `hdr` and four `swdrv`; its layout is `layout/rfcore.tcl` |
| `coil2` | SPICE model | two windings of 3.465 nH, k = 0.7, series R for Q = 15 at 2.45 GHz; not drawn, specified in the datasheet |
| `ring` | SPICE | the four lattice coils around `rfcore`, with the estimated coil leads |
| `clkrx` | xschem leaf | 50 ohm rppd termination, 0.49 pF coupling, self-biased inverter with a 20 kohm rppd feedback resistor, two equal cross-coupled chains to `clk` and `clkb`, 96 um header, outputs clamped low while off |
| `qdiv` | xschem leaf | static master and slave latches with clocked NMOS and PMOS write, reset by `div_run`, aligned output pairs |
| `clocks` | SPICE | `clkrx`, `qdiv`, a kit buffer tap of I for the sequencer and equal dummy buffers on Ib, Q and Qb, with route estimates |
| `seq` | SystemVerilog | two-flop enable synchroniser, 4-bit count, phase register, latch clock gate; `drv_en` 34 and `ready` 50 cycles after en |
| `dipring` | SPICE | `dipring_analog` (`clocks` and `ring`) and the sequencer |

The four lattice cells are identical. The lattice with R = 100 ohm and -90 degrees at 2.45 GHz would have
6.5 nH arms and 0.65 pF cross capacitors. The switch parasitics at the quad nodes are absorbed by giving every
cell end a shunt capacitor, so a node with a quad sees one cell end plus the quad, and a node between two
cells sees two cell ends. With the shunts in place the arms were re-tuned, by transients of the ring with the real
switches and ideal gate drive, to 3.3 nH windings (5.6 nH an arm) and 0.8 pF cross capacitors for the best
worst-phase isolation at 2.45 GHz. That tuning left the TX port matched to only 5.5 dB of return loss, so the
cells' values were swept again for the trade of return loss against isolation, and the windings were raised to
3.465 nH (5.89 nH an arm), which costs 0.76 dB of isolation at ff_hot for 0.26 dB at TX and 1.8 dB at ANT
(`doc/notes/port-match-trade.rst`). The centre isolation is the hard point of the design; the band edges sit
7 dB or more above it (ff_hot: 25.2 dB at the edges, 18.0 dB at the centre).

The drivers' last stage gives the gates equal rise and fall times, within 10% at every corner, so that a phase
and its complement swing their gate charge together, and the stage before it sets the overlap of the two
(`doc/notes/drivers-balanced-edges.rst`). Each driver's NAND enable gate runs on vdd, the supply of the phases
that it takes, so the phases cross into vdrv at the first inverter and a ripple on vdrv moves the gate timing
about 40% less than with the whole driver on vdrv (note "ANT spur from the driver supply's ripple").

The leaf schematics are xschem files kept by hand, each size's reason beside its device, and they hold no wire
loads, so that they are the LVS reference of the layout. The core's wiring comes from its extraction. Outside the
core, the SPICE levels carry estimates of the coil leads, the phase routes and the clock taps.

## Layout

![rfcore layout](doc/rfcore_layout.png)

The picture is made by `make plot` (`layout/plot.py`) from the built GDS.

`rfcore` holds the two switch quads, the four drivers with the header, and the capacitors of all four lattice
cells; the coils stay outside as lumped models, so every ring node is a pin on TopMetal2 at the edge of the core.
It is drawn by one Magic script, `layout/rfcore.tcl`, with the kit's device generators, and measures
367.5 um by 208.6 um (76,671 um2). The switch quads sit at the upper corners, each switch split in two halves in
the order M1 M3 M2 M4 over M4 M2 M3 M1, so that the straight and cross pairs share one centroid. Every finger
has a full-length Metal3 tooth, and the drains and sources rise through via stacks to TopMetal1 and TopMetal2,
where the ring nodes run. The lattice capacitors fill the rows between and below the quads, each cross arm split
in two with its plates swapped. The I and Q driver chains below are mirror images about the core's centre line,
so the extracted gate routes of I and Q differ by 0.3% in capacitance, and the header's 15 pF sits under them.

Magic extracts every gate finger as a device of its own (782 in the core). `layout/join_fingers.py` joins each
transistor's parallel fingers into one instance with their finger count and summed junction areas and keeps
every extracted capacitor, which gives the 63 transistors of the schematic. `signoff/rfcore.toml` checks DRC,
LVS, that joined netlist against the schematic and Magic's capacitance, and the core's power-down current, and
`signoff/dipring.toml` simulates the same netlist in every bench. The kit's deck misses two wide TopMetal2 lines
that face each other in its rule TM2.bR (5 um between lines over 50 um long where one is wider than 5 um), so
`layout/wide_space.py` measures that rule on the core in `make test` (`doc/notes/layout-wide-topmetal2-spacing.rst`).
`doc/notes/layout-rfcore.rst` records the wiring resistance and capacitance of the ring nodes.

## Interface rules

- en must be low while vdd ramps, because the sequencer has no power-on reset of its own.
- vdd and vdrv are independent within 1.08 to 1.32 V.
- ready rises once the circulator has settled; the `wakeup` bench fails if it rises earlier.
- The band-edge test tones are 2.3990 GHz (47 fm/16) and 2.4827 GHz (76 fm/25), 1.0 MHz below and 2.7 MHz
  above the band, because each must be commensurate with fm in a short window.

## Verification

Switches make an .ac sweep meaningless, so every S-parameter comes from coherent-tone transients and a DFT
in `measure/` (Python with numpy). Loss and isolation are the power delivered to the 50 ohm legs over the
available power of a 0 dBm source, one tone at a time. At 2.45 GHz = 3 fm the conjugate image of the carrier
folds onto the carrier, so each output is C + A e^{j theta} + B e^{-j theta} in the carrier phase theta. Three
windows at 0, 120 and 240 degrees give C (clock feedthrough), A and B exactly, and loss and isolation are the
worst over every carrier phase. A fourth window at 180 degrees is predicted from the other three. Its residual
bounds what the model in theta misses, so half of it is charged to each leg at the worst phase (against the
loss and against the isolation) and printed, and a residual above 10% of |A| + |B| at a port fails the run.
The measurement also fails on a missing, garbled, zeroed or unsettled run, on a phase step other than 120 or
180 +- 1 degrees and on a second tone.

`ring_tx` and `ring_rx` drive one transient through every window (`benches/inc/steps.inc`). The clock chain
starts once, the carrier steps from phase to phase and then to each edge tone, and `measure ring --steps` cuts
the run at the segment ends of `measure/plan.py` into the same runs that separate transients gave, failing on a
run of any other length. The first segment holds the clock chain's start-up (13 Tm before its window). Every
later one holds two modulation periods of settling after its step, and an edge segment also holds the half
window earlier that its settle check compares. In a trial run at ss_hot the centre figures settled to 0.002 dB
within 2 Tm of a step, and the edge isolation at 2.3990 GHz to 0.01 dB, so the long leads of the separate edge
runs had been needed for the clock chain's start-up drift alone. On the same netlist the stepped benches agree
with the separate runs within 0.005 dB at tt and ff_hot (`doc/notes/ci-time.rst`).

The return loss of the driven port comes from the same runs. With the source's emf e and the port's
differential voltage v, the reflection is 2v/e - 1, solved in A and B like every other output, and its worst
over carrier phase carries half the fourth run's residual. The clock term C is left out of it, because it is
emitted at the port rather than reflected. The lines at fm to 8fm at ANT and RX are solved the same way, C
included, and are given as the differential voltage's power into 100 ohm and the common-mode voltage's power
into the 25 ohm that the legs' terminations present to it.

| bench | what it runs | figures |
|---|---|---|
| `ring_tx` | one run of 142.7 ns, TX at the centre at four phases, then 2.3990 and 2.4827 GHz | `loss_db`, `iso_db`, `return_tx_db` at the centre and each edge, the power the TX source delivers, residuals and their penalties, `power_mw`, duty cycles, I-to-Q spacing and 10 to 90% edges of the gates, differential and common-mode lines at fm to 8fm at ANT and RX, `vpeak_tx_v` |
| `ring_rx` | one run of 62.4 ns, ANT at the centre at four phases | `loss_db`, `return_ant_db`, `iso_ant_tx_db`, residuals and their penalties |
| `wakeup` | en at 5 ns through the co-simulated sequencer, three phases, each in its own ngspice process of 90 ns | `wakeup_ns`, `settle_ns`, `ready_ns` |
| `spur` | TX centre tone with a 20 mVpp square wave at fm/64 on vdrv, three phases, 64 Tm window; at the four corners and at ss_cold and ss_hot with vdd 1.32 V and vdrv 1.08 V | `spur_dbc`, the largest line at ANT over every fm/64 bin from fm/64 to 8 fm that is not a multiple of fm, and its bin `spur_bin` |
| `pdown` | en low, sequencer as kit transistors, vdd and vdrv equal and split to 1.08 and 1.32 V | `current_ua`, the worst of the three |
| `rfcore_pdown` | the core alone, drv_en low, supplies equal and split | `current_ua` |
| `clkrx_start` | receiver loaded by the divider, rx_on rising | `startup_ns`, `duty_pct` |
| `clkrx_loop` | loop gain of the self-bias resistor loop by two-port injection | `pm_deg`, `ugf_hz` |
| `iip3` | two tones at 189 and 190 of fm/64 at -9 and -3 dBm a tone, then the upper tone alone at -9 dBm, each run at reltol 1e-5 with 34.6 ns of settling ahead of a 64 Tm window | `iip3_dbm` where the IM3 slope is 3 +- 0.3 and the products sit 20 dB or more above the floor, the slopes, the floor at the IM3 bins |
| `iip3_level` | the same two tones at one level, then the upper tone alone (`corners/iip3_sweep.toml`, `make iip3-sweep`) | each tone's output, both products and the floor at their bins, in dBm |
| `clockchain` | receiver, divider and the core's drivers into both quads, ring nodes terminated | gate crossing skews, `spread_ps`, overlaps, duty cycles, `delay_i_ps` from the core's I pin to its gate, supply power |
| `seq_reset` | the Icarus reset test of the sequencer | `unknown_outputs` |
| `rf_path` | each switch path of the core held on at ss_hot, on Magic's resistance extraction and on the schematic | wiring resistance of each path |
| `ring_nodes` | each ring-node pin of the core driven alone at 2.45 GHz with the switches off | the pin's conductance and capacitance |
| `ring_tx_centre` | `ring_tx`'s run ending after the fourth centre phase (`corners/rf_ring.toml`, on the resistance extraction) | as `ring_tx` at the centre |
| `model` | the model's block runs (held core, clock chain, one coil pair), the model at four carrier phases, and the transistor centre of `ring_tx` | `il_error_db`, both losses and isolations, switch on-resistance, gate duty and I-to-Q spacing |
| `seq_bench` | the sequencer's RTL around three instances of the circulator model in Verilator, four wake-ups and clears | `failures`, `settle_ns`, `ready_ns` |
| `seq_flow` | the sequencer through the kit's stock OpenROAD flow, routed, timed at slow and fast with a 5% derate | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `powerup` | vdd and vdrv ramped from 0 V with en low, sequencer as kit transistors (`make powerup`) | the largest output voltage, `outputs_high`, `current_ua` |

The sequencer runs as its RTL through ngspice's d_cosim with Icarus, behind input bridges at mid-vdd with 1 ps
delays and kit buffer cells at every output. Icarus cannot step back when ngspice rejects a step after a digital
event. It then holds its own time until ngspice passes it again, so such an event moves by less than one
rejected step (a few ps). The `wakeup` bench prints the count of these events for every run.

Four planted faults check that the configurations catch a designer's slip. `iq_swapped` swaps I and Q where the
ring connects the phases to the core and must fail `receive_loss`. `coil_winding_reversed` winds the second
winding of `coil2` the wrong way, so each arm sees lw(1 - k); on windings of 3.3 nH it moved the model's loss at
tt from 3.31 to 13.61 dB, the model still agreeing with the transistors, and it must fail `receive_loss`. `ready_early` decodes
ready one count early in `rtl/seq.sv` and must fail `sequencer_bench`. `latcap_cross_small` draws one lattice
cross capacitor 15.2 um square and must fail LVS. Each is a patch in `tests/faults/` that signoff applies to a
copy.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, Icarus Verilog, Verilator,
Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 and the sign-off command `signoff`;
`make` installs numpy and pytest with pip on first use, and `make datasheet-plots` installs matplotlib. Only
`SIGNOFF PASS`, the last line of a whole `signoff run`, is signed off; any other verdict leaves the rows listed in
`signoff/pending` open.

| command | what it does |
|---|---|
| `make` | builds everything from source, then runs the circulator on the extracted core at the typical corner and prints its loss and isolation (about 12 s to build, then about 5 CPU minutes) |
| `make build` | the leaf netlists, the sequencer's co-simulation image and kit-cell netlist, the core's layout, its extraction and the joined netlist, and the model's Verilator build |
| `make layout` | the core's GDS in `build/layout/rfcore.gds` |
| `make test` | the measurement's, the finger joining's and the layout checks' unit tests, the sequencer's Icarus tests, and TM2.bR on the core |
| `make clock-corners` | the clock chain's gate crossings and overlaps at every corner |
| `make clock-mismatch`, `clock-mismatch-slow`, `clock-mismatch-fast` | 200 mismatch samples of the clock chain at tt, ss_cold and ff_hot |
| `make ring-mismatch-fast` | ten mismatch samples of `ring_tx` at ff_hot |
| `make crossed` | every block's shortest bench, `ring_tx` and `ring_rx` at the crossed corners of `corners/crossed.toml`, and the clock chain with split supplies |
| `make rf-resistance` | Magic's resistance extraction of the core, `rf_path`, `ring_nodes` on it and on the capacitance extraction, and `ring_tx`'s centre phases on it at ss_hot (wires times 2.22) and ff_hot |
| `make rf-resistance-edges` | the whole `ring_tx` on the resistance extraction at the same two corners, band edges included |
| `make match-trade` | the model's sweep of return loss and isolation over the cells' capacitors and windings at tt and ff_hot |
| `make match-ends` | `ring_tx` and `ring_rx` at tt and ff_hot at both ends of that trade, one of them drawn in a copy of the tree |
| `make source-mismatch` | `ring_tx` at tt from a TX source reflecting 0.3 at 0 and 180 degrees (`corners/ring_cases.toml`) |
| `make tracking-clock` | `ring_tx` at the centre with clk_in at fin / 1.5 for 2.40 and 2.48 GHz, tt and ff_hot |
| `make coil-tolerance` | `ring_tx` at ff_hot with each coil value at the end of its tolerance, one case a run |
| `make iip3` | the two-tone intercept at the typical corner |
| `make iip3-sweep` | `iip3_level` at tt from -12 to +6 dBm a tone in 3 dB steps, three at a time; prints the table and the pair of levels that the intercept is taken from |
| `make iip3-plot` | the datasheet's intercept plot from the last sweep's table |
| `make powerup` | the power-up run at every corner; fails if an output rises or the current passes 4 uA |
| `make seq-flow`, `make seq-bench` | the sequencer's flow and its bench around the model |
| `make model-band`, `model-spectrum`, `model-duty` | the model's records at the typical corner's parameters |
| `make model-params` | rewrites `tests/cases/model_tt.params` from the model bench's block runs at tt |
| `make datasheet-plots` | the datasheet's curves, from the model's records and `ring_tx` and `wakeup` at tt |
| `signoff run signoff/dipring.toml` | every bench at every corner against the specification's limits, on the extracted core |
| `signoff run signoff/rfcore.toml` | the core's DRC, LVS, extraction and power-down current |

`JOBS="-j N"` limits the cores that the long make targets use.
