# dipring datasheet

dipring is a hard RF macro on IHP SG13G2 that lets the transmitter and the receiver of a 2.45 GHz RFID reader
share one antenna. It is a passive switched all-pass circulator: TX power flows to ANT, the antenna's signal
flows to RX, and TX is held 15 dB or more away from RX across 2.40 to 2.48 GHz with no trim. The ring is
balanced, with three differential ports of 50 ohm a leg. It takes a 1.633 GHz clock, divides it into four
phases at fm = 816.7 MHz, and switches one branch of the ring with NMOS quads. One enable pin starts it, and
a ready pin reports when it has settled.

## Block diagram

```
  clk_in ─► clkrx ─clk,clkb─► qdiv ─I,Ib,Q,Qb─┐          clk_i ◄─ buffered tap of I
  en ─► seq ─ rx_on, div_run, drv_en, ready    │
                         rfcore (drawn) ───────▼────────────────────────────────────
                         hdr ─► swdrv ×4 ─► swquad_tx (Q), swquad_rx (I); latcap ×4
  tx ──┬── cell ── ant ── cell ──┬── rx          cell = coil2 (outside the core) + latcap
       └── swquad_tx ─ cell ─ cell ─ swquad_rx ┘
```

Two branches of the ring are first-order lattice all-pass cells of -90 degrees at 2.45 GHz. The third branch,
from RX back to TX, holds a switch quad at each end and two such cells between them. The quad at RX switches on
the leading phase I and the quad at TX on Q, a quarter of a modulation period later, so a signal entering the
branch from RX is multiplied by a square wave twice with a delay that makes the branch non-reciprocal. The four
lattice cells are identical, each a coupled coil pair (k = 0.7, Q = 15) and two cross capacitors of 0.8 pF,
with shunt capacitors at every cell end that absorb the switch parasitics.

## Pins

| pin | direction | description |
|---|---|---|
| tx_p, tx_n | in | transmitter, 50 ohm a leg |
| ant_p, ant_n | inout | antenna, 50 ohm a leg |
| rx_p, rx_n | out | receiver, 50 ohm a leg |
| clk_in | in | 1.633 GHz sine, terminated on chip in 50 ohm |
| en | in | enable, 1.2 V CMOS, asynchronous; also clears the sequencer while low |
| ready | out | high once loss and isolation have settled |
| vdd | supply | receiver, divider and sequencer |
| vdrv | supply | switch drivers, behind an on-chip header |
| vss | ground | substrate and all returns |

The RF pins sit at 0 V DC through their terminations and must not be driven with a DC level.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.20 | 1.32 | V |
| vdrv, independent of vdd | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -20 | 27 | 70 | C |
| TX drive, available power of each tone | | 0 | 0 | dBm |
| clk_in frequency, fixed (2 fm, carrier anywhere in 2.40 to 2.48 GHz) | | 1.6333 | | GHz |
| clk_in frequency, tracking the carrier (fin / 1.5) | 1.600 | | 1.653 | GHz |
| clk_in level from 50 ohm | | 0 | | dBm |
| source and load impedance, each leg to ground (25 ohm common mode, 100 ohm differential) | | 50 | | ohm |

## Electrical characteristics

Over the operating conditions at the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
70 C) and ff_hot (1.32 V, 70 C), both supplies at the corner voltage, 0 dBm at TX. "Extracted" figures
simulate the drawn RF core as extracted from its layout (`rfcore`, capacitance extraction with the fingers
joined), with the clock receiver and divider as transistors from their schematics, the coils as the lumped
`coil2` model and the sequencer as RTL in co-simulation. They come from the whole `signoff run
signoff/dipring.toml` that CI makes; "model" figures come from the real-number model at the typical corner's
parameters (see `doc/model.md`). A carrier-phase figure is the worst over the phase of the TX carrier against
the clock.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| TX-to-ANT insertion loss | 2.45 GHz, worst carrier phase | 3.35 | 3.35 | 3.68 | dB | extracted, ring_tx |
| TX-to-ANT insertion loss | 2.3990 GHz | 3.22 | 3.22 | 3.45 | dB | extracted, ring_tx |
| TX-to-ANT insertion loss | 2.4827 GHz | 3.30 | 3.36 | 3.63 | dB | extracted, ring_tx |
| ANT-to-RX insertion loss | 2.45 GHz, worst carrier phase | 3.35 | 3.35 | 3.68 | dB | extracted, ring_rx |
| TX-to-RX isolation | 2.45 GHz, worst carrier phase | 17.93 | 19.21 | 21.62 | dB | extracted, ring_tx |
| TX-to-RX isolation | 2.3990 GHz | 25.0 | 30.5 | 47.3 | dB | extracted, ring_tx |
| TX-to-RX isolation | 2.4827 GHz | 24.9 | 29.8 | 44.1 | dB | extracted, ring_tx |
| TX-to-RX isolation with mismatch | 2.45 GHz, 10 fixed-seed samples at tt and 10 at ff_hot, typ the mean at tt | 17.77 | 19.21 | 19.41 | dB | extracted, ring_tx and `make ring-mismatch-fast` |
| ANT-to-TX isolation | 2.45 GHz, worst carrier phase | 8.00 | 8.78 | 9.80 | dB | extracted, ring_rx |
| TX return loss | 2.45 GHz, worst carrier phase | 5.70 | 5.70 | 5.78 | dB | extracted, ring_tx |
| TX return loss | 2.3990 and 2.4827 GHz | 6.96 | 7.04 | 7.06 | dB | extracted, ring_tx |
| ANT return loss | 2.45 GHz, worst carrier phase | 14.58 | 17.03 | 17.80 | dB | extracted, ring_rx |
| wake-up time | en rising to settled loss and isolation and ready | 64.0 | 65.3 | 69.3 | ns | extracted, wakeup |
| settling time | en rising to settled loss and isolation | 46.4 | 48.9 | 53.8 | ns | extracted, wakeup |
| active power | vdd and vdrv, circulating | 6.04 | 7.97 | 10.50 | mW | extracted, ring_tx |
| power-down current | en low, ff_hot, worst of equal and split supplies | | | 1.08 | uA | extracted, pdown |
| spur at ANT | 20 mVpp square at fm/64 on vdrv, worst carrier phase | -63.4 | -63.4 | -51.4 | dBc | extracted, spur |
| clock receiver start-up | to full swing and 45 to 55% duty | 8.6 | 11.0 | 15.3 | ns | schematic, clkrx_start |
| duty cycle of I and Q at the switch gates | | 49.2 | 49.5 | 50.6 | % | extracted, ring_tx |
| I-to-Q spacing at the switch gates | Tm/4 = 306.1 ps | 306.4 | 307.0 | 308.7 | ps | extracted, ring_tx |
| gate rise and fall time at the switch gates | 10 to 90%, mean of the four gates | 62.4, 67.1 | 75.0, 73.6 | 108.1, 105.3 | ps | extracted, ring_tx |
| switch on-resistance | one switch, gate at vdrv, 0 V across | 2.58 | 2.59 | 3.47 | ohm | extracted, model bench's block run |
| TX-to-ANT IIP3 (stretch) | two tones at 189 and 190 fm/64, tt | | not taken | | dBm | extracted, iip3 and `make iip3-sweep` |

The min and max columns are the least and greatest of the four corners; typ is tt. The gate edges are given as
rise and fall at ff_hot, tt and ss_hot, and they differ by 7.4% at most (ff_hot). The mismatch minimum is sample 6
of the ten at ff_hot (17.77 to 18.06 dB, `make ring-mismatch-fast` on the core before the switch quads were
redrawn), the corner of the lowest isolation; the ten at tt read 18.98 to 19.41 dB on the present core.
The power-down current is specified at ff_hot alone. The IIP3 stretch figure is not taken because no two
levels of the two-tone sweep hold the 3 +- 0.3 dB a dB that an intercept needs (Two-tone linearity). The switch
on-resistance is given here alone,
from the model bench's dc steps through one switch of each quad, and the other documents refer to this row.

Loss and isolation across the band, from the model at tt with the extracted-core points of ring_tx:

![loss and isolation across the band](datasheet_band.png)

The centre isolation is the lowest point of the band because at fin = 3 fm the quads fold the conjugate image
of the carrier onto the carrier itself, so loss and isolation depend on the carrier's phase against the clock:

![loss and isolation against carrier phase](datasheet_phase.png)

## Application information

### Power-up

en must be low while vdd ramps. The sequencer has no power-on reset of its own, and a low en clears its every
flop and holds rx_on, div_run, drv_en and ready low. The switch gates are then pulled to vss and the driver
header is open, so the macro draws its power-down current, at most 1.08 uA at ff_hot. On the previous core the
power-up run read 1.4 uA in the first 40 ns after a 100 ns ramp (`doc/notes/powerup.rst`). vdd and vdrv may ramp
in either order.

### Clock input

clk_in takes a sine from a 50 ohm source at 0 dBm. The input is terminated on chip in 50 ohm and AC-coupled into
a self-biased inverter, whose bias sets the 50% duty cycle that the I/Q timing depends on. The clock receiver runs
only while en is high, and its outputs are clamped low while it is off. The carrier's phase against the clock is
free, and every figure at 2.45 GHz is the worst over that phase.

The macro works in either of two clock modes. With clk_in fixed at 2 fm = 1.6333 GHz the carrier can sit anywhere
in 2.40 to 2.48 GHz, and the band-edge rows above are measured that way. With clk_in tracking the carrier at
fin / 1.5 (1.600 to 1.653 GHz) the carrier always sits at 3 fm, where the folded image makes the centre the
hardest point, and loss and isolation are the worst over carrier phase at every channel.

| carrier, clk_in | corner | loss (dB) | isolation (dB) | source, run |
|---|---|---|---|---|
| 2.40 GHz, 1.600 GHz | tt | 3.33 | 19.57 | extracted, `make tracking-clock` |
| 2.40 GHz, 1.600 GHz | ff_hot | 3.46 | 18.13 | extracted, `make tracking-clock` |
| 2.48 GHz, 1.653 GHz | tt | 3.39 | 19.00 | extracted, `make tracking-clock` |
| 2.48 GHz, 1.653 GHz | ff_hot | 3.36 | 17.79 | extracted, `make tracking-clock` |

### Port match

The TX port is poorly matched. Its input is about 40 - j15 ohm differential at 2.45 GHz (the direct term of its
reflection, 0.44, with 0.07 more from the folded image), and its return loss is 5.70 to 5.78 dB at the centre,
worst over carrier phase, and about 7 dB at the band edges. ANT reads 14.6 to 17.8 dB. The cells' capacitors and
windings trade this match against the centre isolation, and the windings of 3.465 nH were chosen on that trade
for 0.26 dB more at TX and 1.8 dB more at ANT than 3.3 nH gave, at 0.76 dB of isolation
(`doc/notes/port-match-trade.rst`). No value of the cells reaches 10 dB at TX. A transmitter
that is specified into 50 ohm therefore sees a reflection of about 0.5, and delivers 0.6 to 1.4 dB less than its
available power. The table gives `ring_tx` at tt from a TX source that is not 50 ohm a leg, with 0 dBm
available from it; loss and isolation are against that available power, and the return loss is against the
source's own resistance.

| TX source, each leg | loss (dB) | isolation (dB) | return loss (dB) | power delivered at TX (dBm) | source, run |
|---|---|---|---|---|---|
| 50 ohm | 3.35 | 19.22 | 5.70 | -1.36 to -0.64 | extracted, ring_tx |
| 92.86 ohm (reflects +0.3 against 50 ohm) | 4.88 | 20.43 | 3.03 | -2.98 to -1.88 | extracted, `make source-mismatch` |
| 26.92 ohm (reflects -0.3 against 50 ohm) | 2.87 | 18.76 | 10.16 | -0.44 to -0.10 | extracted, `make source-mismatch` |

A source of lower resistance than 50 ohm matches the port better, and the loss falls by 0.5 dB. The isolation
holds either way.

### Products of the switched branch

The switched branch sends part of the TX power to fin +- 2fm and fin +- 4fm, and the gate edges add common-mode
lines at even multiples of fm. The table gives every line from fm to 8fm at ANT and RX for a 0 dBm TX tone at
2.45 GHz, each the worst over carrier phase, as the differential voltage's power into 100 ohm and the
common-mode voltage's power into the 25 ohm that the terminations present (extracted, ring_tx). Each entry is
the figure at tt, with the highest over the four corners and its corner in brackets.

| line | frequency (GHz) | ANT differential (dBm) | ANT common mode (dBm) | RX differential (dBm) | RX common mode (dBm) |
|---|---|---|---|---|---|
| fin - 2fm | 0.817 | -20.0 (-19.7, ss_cold) | -69.0 (-68.5, ss_hot) | -14.5 (-13.9, ss_cold) | -69.3 (-67.1, ss_cold) |
| 2 fm | 1.633 | -60.1 (-59.5, ss_hot) | -64.2 (-55.6, ss_cold) | -65.2 (-63.2, ff_hot) | -46.0 (-43.0, ss_cold) |
| fin | 2.450 | tone | -53.7 (-53.6, ff_hot) | isolation | -52.8 (-52.6, ss_cold) |
| 4 fm | 3.267 | -62.0 (-60.9, ss_hot) | -29.1 (-26.5, ff_hot) | -61.3 (-61.1, ss_hot) | -28.5 (-26.0, ff_hot) |
| fin + 2fm | 4.083 | -19.7 (-19.0, ff_hot) | -63.7 (-63.3, ff_hot) | -13.9 (-13.0, ff_hot) | -57.5 (-56.4, ss_cold) |
| 6 fm | 4.900 | -63.7 (-62.8, ss_cold) | -51.4 (-48.6, ff_hot) | -63.1 (-62.8, ff_hot) | -27.2 (-24.1, ff_hot) |
| fin + 4fm | 5.717 | -19.2 (-18.7, ff_hot) | -71.7 (-69.4, ff_hot) | -20.2 (-20.2, tt) | -57.3 (-56.8, ff_hot) |
| 8 fm | 6.533 | -68.5 (-67.0, ff_hot) | -34.6 (-33.2, ff_hot) | -68.2 (-68.0, ff_hot) | -29.7 (-26.5, ff_hot) |

At ANT the differential lines at 0.817, 4.083 and 5.717 GHz sit 19 to 20 dB under the TX tone. The antenna path
therefore needs a band filter for 2.40 to 2.48 GHz between ANT and the antenna, with at least the rejection that
the reader's emission mask asks at 0.82, 4.08 and 5.72 GHz less 19 dB. At RX the same lines are 13 to 20 dB under
the TX tone, where the receiver's own band filter takes them. The common-mode lines at 4fm, 6fm and 8fm reach
-24 to -27 dBm at ff_hot. A balun or a differential LNA rejects them by its common-mode rejection, and a port
that leaves common mode open instead of terminating it in 25 ohm sees a higher common-mode voltage than these
benches. The gate edges are equal within 10% at every corner, and what remains of these lines follows the
overlap of each phase with its complement.

The model gives the lines up to 10 GHz (its own record, `doc/model.md`). It has no gate feedthrough, so it shows
none of the common-mode lines, and the table above replaces it where the two differ.

![lines at ANT and RX](datasheet_spectrum.png)

### Two-tone linearity

Two tones at 189 and 190 of fm/64 (2.4113 and 2.4241 GHz) were driven into TX at equal levels from -12 to +6 dBm a
tone, and the IM3 products were read at bins 188 and 191 at ANT, on the extracted core at tt (`make
iip3-sweep`, reltol 1e-5, 34.6 ns of settling ahead of a 64 Tm window). The floor is what the product bins hold
with the upper tone alone at the same level. The slope of each product is taken from the level below.

| tone level (dBm) | output tone (dBm) | IM3 188 (dBm) | IM3 191 (dBm) | floor 188, 191 (dBm) | slope 188, 191 (dB/dB) |
|---|---|---|---|---|---|
| -12 | -15.25 | -105.5 | -104.1 | -124.7, -132.5 | |
| -9 | -12.25 | -94.5 | -93.5 | -126.5, -127.0 | 3.69, 3.53 |
| -6 | -9.25 | -84.7 | -83.8 | -123.1, -126.6 | 3.24, 3.21 |
| -3 | -6.25 | -74.5 | -73.7 | -113.4, -124.3 | 3.41, 3.38 |
| 0 | -3.27 | -57.9 | -57.8 | -110.0, -123.5 | 5.53, 5.28 |
| +3 | -0.44 | -38.2 | -38.2 | -104.9, -119.1 | 6.59, 6.53 |
| +6 | +2.01 | -25.3 | -25.4 | -98.2, -115.0 | 4.28, 4.27 |

No two levels 6 dB apart give both products a slope of 3 +- 0.3 with the products 20 dB or more above the floor,
so no intercept is taken. The nearest pair is -9 and -3 dBm a tone, where the products rise 3.32 and 3.30 dB a
dB, and the `iip3` bench of the sign-off runs that pair. The products rise faster than the cube of the drive at
every level. From -3 to +3 dBm a tone they rise 5.3 to 6.6 dB a dB while the gain moves by under 0.2 dB, and at
0 dBm a tone each TX leg already swings to -0.36 V. Read at each level, the intercept is +32.4 dBm at -12 dBm a
tone, +31.6 dBm at -9 dBm, +31.3 dBm at -6 dBm, +27.3 dBm at 0 dBm and +19.7 dBm at +6 dBm, so every level reads
above the +12 dBm of the stretch row, the last by 7.7 dB. At -12 dBm a tone the products moved by 1.0 and 1.7 dB
from reltol 1e-5 to 1e-6 (`signoff sim corners/iip3_sweep.toml iip3_level --corner tt --samples 0 --at
level_dbm=-12 --at sim_reltol=1e-6`), so the lowest level is the least certain.

![output tone and IM3 against input level](datasheet_iip3.png)

The dotted lines have slopes of 1 and 3 through the tones and the lower product at -9 dBm a tone, the lowest level
whose products clear the floor by 20 dB. They are drawn for comparison and give no intercept.

### Wake-up sequence

When en rises, the sequencer powers the clock receiver and releases the divider at once (rx_on and div_run,
about 0.7 ns after en through a glitch filter). It synchronises en in two flops on the buffered I phase
clk_i, counts 34 clk_i cycles and raises drv_en, which closes the driver header and lets the four phases through
to the switch gates, and then counts to the 50th cycle and raises ready. ready therefore comes 50 modulation
periods after en, about 61 ns plus the clock's start-up, and the ring settles to within 0.5 dB of its loss and
above 15 dB isolation about 15 ns before it. A low en clears every output at once, and en-low pulses as short
as 1 ns clear drv_en and ready together.

![wake-up](datasheet_wakeup.png)

| event | after en rising, tt |
|---|---|
| rx_on, div_run | about 0.7 ns |
| first clk_i edge | clock receiver and divider start-up |
| drv_en | 34 clk_i cycles |
| loss and isolation settled | 48.9 ns |
| ready | 65.3 ns |

### Layout

![rfcore layout](rfcore_layout.png)

The drawn core `rfcore`, 367.5 by 208.6 um, holds the two switch quads in common centroid, the four drivers as
mirror images with the header, and the capacitors of all four lattice cells. The coils are placed outside it, and
every ring node is a pin on TopMetal2 at the core's edge. Wiring adds 0.576 to 0.629 ohm in series with each
switch path (Magic's resistance extraction at typical sheet and via resistances, `make rf-resistance`), over the
0.5 ohm budget, and 0.7 to 1.3 ohm in series with the lattice capacitors of each ring node
(`doc/notes/layout-rfcore.rst`). Every figure above simulates the capacitance extraction of this core. The table
sets `ring_tx` on the resistance extraction beside it, centre phases only. At ss_hot every wire resistor is multiplied by 2.22, the largest ratio of the
kit's high-resistance corner to its typical values, which bounds the worst case from above.

| extraction | corner | loss (dB) | centre isolation (dB) | run |
|---|---|---|---|---|
| capacitance, as signed off | ss_hot | 3.68 | 21.62 | `signoff sim signoff/dipring.toml ring_tx --corner ss_hot --samples 0 -j 1` |
| resistance, wires x 2.22 | ss_hot | 4.61 | 24.72 | `make rf-resistance`, centre phases (layout note) |
| capacitance, as signed off | ff_hot | 3.38 | 17.93 | `signoff sim signoff/dipring.toml ring_tx --corner ff_hot --samples 0 -j 1` |
| resistance, typical wires | ff_hot | 3.92 | 18.45 | `make rf-resistance`, centre phases (layout note) |

Loss and centre isolation hold their rows on the resistance extraction. Its band-edge runs were not made, because
each takes 2.3 to 2.9 times a centre run of 20 to 39 CPU minutes; on the capacitance extraction the edges read
25.0 and 24.9 dB at ff_hot.

### Coils

Each lattice cell needs one coupled coil pair outside the core, drawn by the integrator: `xcoil_ta` between TX
and ANT, `xcoil_ar` between ANT and RX, and `xcoil_a` and `xcoil_b` in the switched branch. The second winding
runs from b_n back to a_n, so a differential current aids the mutual inductance and each arm of the lattice
sees lw(1 + k). Every figure of this datasheet was simulated with the pair as the lumped model `coil2` at the
typical values below, with 5 fF of lead capacitance at each end.

| parameter | min | typ | max | unit | conditions |
|---|---|---|---|---|---|
| inductance of each winding, lw | 3.292 | 3.465 | 3.638 | nH | 2.45 GHz |
| coupling of the two windings, k | 0.65 | 0.70 | 0.75 | | 2.45 GHz |
| Q of each winding | 8.8 | 15 | 15 | | 2.45 GHz, 70 C |
| series resistance of each winding, 2 pi f lw / Q | 3.38 | 3.56 | 6.05 | ohm | 2.45 GHz, 70 C |
| inductance of a differentially driven arm, lw(1 + k) | | 5.89 | | nH | 2.45 GHz |
| Q of a differentially driven arm | 15 | 25.5 | 25.5 | | 2.45 GHz, 70 C |
| inductance of one cell against the other three | -2 | | +2 | % | |
| lowest self-resonance of the pair | 6.53 | | | GHz | differential and common mode |
| coupling to a winding of a neighbouring coil | | | 0.02 | | not simulated |

The min and max columns are the tolerance that the figures hold with. Each value was run alone at ff_hot, the
corner of the lowest isolation, with the other coil values typical, and loss and isolation met their limits in
every case (table below). A copper winding with Q = 15 at 27 C reaches 4.16 ohm at 70 C, inside that range.
Combinations of these values were not run, nor a Q above 15, nor any of them at ss_hot, the corner of the highest
loss; at ff_hot the lowest Q added 0.35 dB of loss. The isolation falls as the arm inductance rises, so the upper
ends of lw and k leave the least margin (17.17 and 17.46 dB).

The switched branch puts TX power at fin - 2fm and fin + 2fm (0.817 and 4.083 GHz) and at fin + 4fm
(5.717 GHz), and the benches report lines up to 8fm (6.53 GHz). `coil2` has no self-resonance, so every figure
assumes coils that stay inductive through all of these lines, and the pair's lowest self-resonance must be
above 6.53 GHz. The inductance and Q in the table are values at 2.45 GHz with the winding's own capacitance
included. Note that a resonance at 6.53 GHz already raises the apparent inductance at 2.45 GHz 16% above its
low-frequency value.

No coupling between the coils of two cells was simulated. A coupling to a neighbouring coil that carries a
current of similar size moves a winding's apparent inductance by about that coupling, and every cell held with
its inductance 2% off the other three, so the largest coupling to a neighbouring coil is 0.02. That limit is
reasoned from the runs and was not shown with the coupling itself. Where the two currents are in quadrature, as
in adjacent -90 degree cells, the coupling acts as a series resistance of either sign, and a resistance under
the model's was not run.

Tolerance runs of `make coil-tolerance` (extracted core, coils as `coil2`, ff_hot), one row for each case that it
prints. The change is from the typical values, and the offset cell is the one of the lowest isolation among the
four cells at 0.98 and 1.02 (`doc/notes/coil-tolerance.rst`).

| case | change | loss_db | iso_db | iso_centre_db | iso_2399_db | iso_2483_db | return_tx_db |
|---|---|---|---|---|---|---|---|
| nominal | none | 3.39 | 17.93 | 17.93 | 25.00 | 24.89 | 5.78 |
| l-plus-5 | lw 3.638 nH, every winding | 3.31 | 17.17 | 17.17 | 23.61 | 23.39 | 6.03 |
| l-minus-5 | lw 3.292 nH, every winding | 3.52 | 18.72 | 18.72 | 26.59 | 26.64 | 5.51 |
| k-0.65 | k = 0.65 | 3.47 | 18.41 | 18.41 | 25.92 | 25.90 | 5.62 |
| k-0.75 | k = 0.75 | 3.32 | 17.46 | 17.46 | 24.17 | 23.99 | 5.93 |
| arm-q-15 | 6.05 ohm a winding, arm Q = 15 | 3.74 | 18.49 | 18.49 | 25.66 | 25.59 | 5.83 |
| cell-ar-plus-2 | lw 3.534 nH in `xcoil_ar` alone | 3.37 | 17.76 | 17.76 | 24.61 | 24.52 | 5.80 |
| copper-70c | 4.16 ohm a winding, Q = 12.8 | 3.47 | 18.07 | 18.07 | 25.16 | 25.07 | 5.79 |

## Limitations

- The clock receiver, divider and sequencer are not drawn; their figures come from their schematics, and the
  sequencer from RTL and its synthesised netlist.
- The coils are lumped models with an estimated lead capacitance of 5 fF an end; their layout is the
  integrator's.
- The noise of the switched ring is not simulated; ngspice has no periodic noise analysis.
- The I/Q timing budget of 12 ps is missed at ss_cold (12.55 ps mean plus three sigma, 200 samples of the clock
  chain), with every row still met.
