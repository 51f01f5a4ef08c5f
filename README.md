# dipring

dipring is a hard RF macro on IHP SG13G2 that lets the transmitter and the receiver of a 2.45 GHz RFID
reader share one antenna. It is a switched all-pass circulator after Naghavi et al., "A Compact and Wideband
mmWave Passive CMOS Circulator Based on Switched All-Pass Networks" (IEEE Microwave and Wireless Technology
Letters, 2024, Section II), scaled to 2.40 to 2.48 GHz. A ring of three branches joins the TX, ANT and RX ports.
Two reciprocal branches are first-order lattice all-pass cells of -90 degrees, and the non-reciprocal branch holds
a switch quad at each end with two cascaded lattice cells between them, switched at fm = fin/3 = 816.7 MHz. All
four lattice cells are identical, and their shunt capacitors absorb the switch parasitics.

```
  clk_in ─► clkrx ─clk,clkb─► qdiv ─I,Ib,Q,Qb─► swdrv ×4 (hdr) ─► swquad_rx (I), swquad_tx (Q)
  en ─► seq ─ rx_on, div_run, drv_en, ready          clk_i ◄─ buffered tap of I
  tx ──┬── lattice ── ant ── lattice ──┬── rx
       └── swquad_tx ─ lattice ─ lattice ─ swquad_rx ┘
```

## Results

Every figure below comes from one whole `signoff run signoff/dipring.toml` on the schematic: every leaf cell
as transistors with estimated wire loads and bottom plates, the coils as the lumped `coil2` model, the
sequencer as RTL in co-simulation (as kit transistors in `pdown`), and no layout. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 70 C) and ff_hot (1.32 V, 70 C), with both supplies at the
corner voltage, and mismatch is ten fixed-seed samples at tt.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| TX-to-ANT loss at 2.45 GHz, worst carrier phase | <= 6.0 dB | 3.39 dB | 3.57 dB | ss_hot |
| TX-to-RX isolation, 2.400 / 2.450 / 2.483 GHz | >= 15 dB | 34.8 / 20.5 / 35.1 dB | 18.9 dB (2.450 GHz) | ff_hot |
| TX-to-RX isolation with mismatch, 10 samples | >= 15 dB | | 20.3 dB | tt sample 3 |
| ANT-to-RX loss at 2.45 GHz, worst carrier phase | <= 6.0 dB | 3.40 dB | 3.60 dB | ss_hot |
| wake-up, en to settled loss and isolation and ready | <= 150 ns | 65.3 ns | 68.1 ns | ss_cold |
| power-down current, equal and split supplies | <= 4 uA | | 1.28 uA | ff_hot |
| active power from vdd and vdrv | <= 20 mW | 8.24 mW | | |
| ANT spur from 20 mVpp at fm/64 on vdrv, worst phase | <= -35 dBc | -57.8 dBc | -50.7 dBc | ss_cold |
| clock receiver start-up to full swing and 45 to 55% duty | <= 60 ns | 11.0 ns | 15.3 ns | ss_hot |
| phase margin of the receiver's self-bias loop | >= 45 deg | 113 deg | 109 deg | ff_hot |
| TX-to-ANT IIP3, two -10 dBm tones (stretch) | >= +12 dBm | +34.6 dBm | | |
| sequencer reset test, unknown outputs | 0 | 0 | | Icarus |

The clock chain's own bench (`clockchain`, receiver, divider and four drivers into both quads) reads the spread
of the four gate crossings against the 12 ps I/Q timing budget. `make clock-corners` gave 1.08 ps at tt and at most
2.67 ps (ff_hot) on the schematic. In `make clock-mismatch`, 200 fixed-seed mismatch
samples at tt on the schematic, the spread ran from 0.35 to 11.27 ps (sigma 2.03 ps), each phase's crossing
moved with a sigma of 1.8 to 1.9 ps, and the mean spread was 4.44 ps, so mean plus three sigma is 10.5 ps. The duty cycles of I and Q stayed within 48.96 to 50.29%.

The IIP3 figure is taken at one drive level, and the 3:1 slope of the intermodulation against drive has not been
checked yet. The real-number model, the sequencer's flow and its bench
around the model, the drawn core and the planted faults are not built yet; `signoff/pending` lists them with
every row they leave open.

## Ports

| port | direction | description |
|---|---|---|
| tx_p, tx_n | in | transmitter, 0 dBm available, 50 ohm a leg |
| ant_p, ant_n | inout | antenna, 50 ohm a leg |
| rx_p, rx_n | out | receiver, 50 ohm a leg |
| clk_in | in | 1.633 GHz sine (2 fm) from a 50 ohm source, 0 dBm, terminated on chip |
| en | in | 1.2 V CMOS enable, asynchronous; must be low while the supplies ramp |
| ready | out | high once the circulator has settled |
| vdd | supply | 1.08 to 1.32 V for the receiver, divider and sequencer |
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
| `swquad` | xschem leaf | four sg13_lv_nmos switches of 240 um at 0.13 um, body at vss (3.0 ohm at tt, 4.3 ohm at ss and 70 C) |
| `latcap` | xschem leaf | two cross arms of 0.8 pF, each two cap_cmim of 16.2 um with their plates swapped, and 58 fF end shunts |
| `coil2` | SPICE model | two windings of 3.3 nH, k = 0.7, series R for Q = 15 at 2.45 GHz; not drawn |
| `lattice` | SPICE | `coil2` and `latcap` with bottom-plate and route estimates |
| `nonrecip` | SPICE | Q quad, two lattice cells, I quad |
| `ring` | SPICE | the two reciprocal cells and `nonrecip` |
| `clkrx` | xschem leaf | 50 ohm rppd termination, 0.49 pF coupling, self-biased inverter with a 20 kohm rppd feedback resistor, two equal cross-coupled chains to `clk` and `clkb`, 96 um header, outputs clamped low while off |
| `qdiv` | xschem leaf | static master and slave latches with clocked NMOS and PMOS write, reset by `div_run`, aligned output pairs |
| `swdrv` | xschem leaf | NAND enable gate and three inverters (taper 2.6, 2.7, 3.5) into about 1 pF of switch gates, vdd-domain pull-down |
| `hdr` | xschem leaf | 384 um sg13_lv_pmos header from vdrv, its gate driven from vdrv, 15 pF cap_cmim on the rail |
| `clocks` | SPICE | `clkrx`, `qdiv`, one `hdr`, four `swdrv`, a kit buffer tap of I for the sequencer and equal dummy buffers on Ib, Q and Qb |
| `seq` | SystemVerilog | two-flop enable synchroniser, 4-bit count, phase register, latch clock gate; `drv_en` 34 and `ready` 50 cycles after en |
| `dipring` | SPICE | `dipring_analog` (`clocks` and `ring`) and the sequencer |

The four lattice cells are identical. The lattice with R = 100 ohm and -90 degrees at 2.45 GHz would have
6.5 nH arms and 0.65 pF cross capacitors. The switch parasitics at the quad nodes are absorbed by giving every
cell end a shunt capacitor, so a node with a quad sees one cell end plus the quad, and a node between two
cells sees two cell ends. With the shunts in place the arms were re-tuned, by transients of the ring with the real
switches and ideal gate drive, to 3.3 nH windings (5.6 nH an arm) and 0.8 pF cross capacitors for the best
worst-phase isolation at 2.45 GHz. The centre isolation is the hard point of the design; the band edges sit
15 dB or more above it.

The leaf schematics `clkrx`, `qdiv`, `swdrv` and `hdr` are drawn by `xschem/generate/gen.py` from the size tables
in `xschem/generate/cells.py`, which carry each size's reason. Estimated wire loads and cap_cmim bottom plates
are in the SPICE levels, so that the leaves remain the LVS reference of a later layout.

## Interface rules

- en must be low while vdd ramps, because the sequencer has no power-on reset of its own.
- vdd and vdrv are independent within 1.08 to 1.32 V.
- ready rises once the circulator has settled; the `wakeup` bench fails if it rises earlier.
- The upper band-edge test tone is 2.483 GHz, 3.3 MHz above the band, because the edge tones must lie on the
  fm/49 grid.

## Verification

Switches make an .ac sweep meaningless, so every S-parameter comes from coherent-tone transients and a DFT
in `measure/` (Python with numpy). Loss and isolation are the power delivered to the 50 ohm legs over the
available power of a 0 dBm source, one tone a run. At 2.45 GHz = 3 fm the conjugate image of the carrier
folds onto the carrier, so each output is C + A e^{j theta} + B e^{-j theta} in the carrier phase theta. Three
runs at 0, 120 and 240 degrees give C (clock feedthrough), A and B exactly, and loss and isolation are the
worst over every carrier phase. The measurement fails on a missing, garbled, zeroed or unsettled run, on a
phase step other than 120 +- 1 degrees and on a second tone.

| bench | what it runs | figures |
|---|---|---|
| `ring_tx` | TX at the centre at three phases (25 ns each), then 2.400 and 2.483 GHz alone (75 ns each) | `loss_db`, `iso_db`, `power_mw`, duty cycles and I-to-Q spacing of the gates, `vpeak_tx_v` |
| `ring_rx` | ANT at the centre at three phases | `loss_db`, `iso_tx_db` |
| `wakeup` | en at 5 ns through the co-simulated sequencer, three phases, each in its own ngspice process | `wakeup_ns`, `settle_ns`, `ready_ns` |
| `spur` | TX centre tone with a 20 mVpp square wave at fm/64 on vdrv, three phases, 64 Tm window | `spur_dbc` |
| `pdown` | en low, sequencer as kit transistors, vdd and vdrv equal and split to 1.08 and 1.32 V | `current_ua` |
| `clkrx_start` | receiver loaded by the divider, rx_on rising | `startup_ns`, `duty_pct` |
| `clkrx_loop` | loop gain of the self-bias resistor loop by two-port injection | `pm_deg`, `ugf_hz` |
| `iip3` | two -10 dBm tones at 189 and 190 of fm/64 | `iip3_dbm` |
| `clockchain` | receiver, divider and four drivers into both quads | gate crossing skews, `spread_ps`, overlaps, duty cycles, supply power |
| `seq_reset` | the Icarus reset test of the sequencer | `unknown_outputs` |

The sequencer runs as its RTL through ngspice's d_cosim with Icarus, behind input bridges at mid-vdd with 1 ps
delays and kit buffer cells at every output. Icarus cannot step back when ngspice rejects a step after a digital
event. It then holds its own time until ngspice passes it again, so such an event moves by less than one
rejected step (a few ps). The `wakeup` bench prints the count of these events for every run.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Yosys, Python 3
with numpy and pytest, and the sign-off command `signoff`. Only `SIGNOFF PASS`, the last line of a whole
`signoff run`, is signed off; any other verdict leaves the rows listed in `signoff/pending` open.

| command | what it does |
|---|---|
| `make` | builds every netlist and the sequencer from source, then runs the circulator at the typical corner and prints its loss and isolation |
| `make build` | builds every netlist, the sequencer's co-simulation image and its kit-cell netlist, and nothing else |
| `make test` | the measurement's unit tests and the sequencer's Icarus tests |
| `make clock-corners` | the clock chain's gate crossings and overlaps at every corner |
| `make clock-mismatch` | 200 mismatch samples of the clock chain |
| `make iip3` | the two-tone intercept at the typical corner |
| `signoff run signoff/dipring.toml` | every bench at every corner against the specification's limits |
