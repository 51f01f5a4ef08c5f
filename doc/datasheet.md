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
| vdd | supply | receiver, divider, sequencer and the drivers' enable gates |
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
| TX-to-ANT insertion loss | 2.45 GHz, worst carrier phase | 3.33 | 3.33 | 3.61 | dB | extracted, ring_tx |
| TX-to-ANT insertion loss | 2.3990 GHz | 3.19 | 3.19 | 3.36 | dB | extracted, ring_tx |
| TX-to-ANT insertion loss | 2.4827 GHz | 3.29 | 3.33 | 3.55 | dB | extracted, ring_tx |
| ANT-to-RX insertion loss | 2.45 GHz, worst carrier phase | 3.33 | 3.33 | 3.62 | dB | extracted, ring_rx |
| TX-to-RX isolation | 2.45 GHz, worst carrier phase | 18.00 | 19.59 | 20.65 | dB | extracted, ring_tx |
| TX-to-RX isolation | 2.3990 GHz | 25.4 | 32.9 | 35.5 | dB | extracted, ring_tx |
| TX-to-RX isolation | 2.4827 GHz | 25.3 | 32.1 | 37.5 | dB | extracted, ring_tx |
| TX-to-RX isolation with mismatch | 2.45 GHz, 10 fixed-seed samples at tt and 10 at ff_hot, typ the mean at tt | 17.85 | 19.59 | 19.81 | dB | extracted, ring_tx and `make ring-mismatch-fast` |
| ANT-to-TX isolation | 2.45 GHz, worst carrier phase | 7.80 | 8.71 | 9.76 | dB | extracted, ring_rx |
| TX return loss | 2.45 GHz, worst carrier phase | 5.74 | 5.74 | 5.89 | dB | extracted, ring_tx |
| TX return loss | 2.3990 and 2.4827 GHz | 7.07 | 7.12 | 7.26 | dB | extracted, ring_tx |
| ANT return loss | 2.45 GHz, worst carrier phase | 13.93 | 16.58 | 17.62 | dB | extracted, ring_rx |
| wake-up time | en rising to settled loss and isolation and ready | 64.0 | 65.3 | 69.3 | ns | extracted, wakeup |
| settling time | en rising to settled loss and isolation | 46.4 | 48.9 | 53.8 | ns | extracted, wakeup |
| active power | vdd and vdrv, circulating | 6.05 | 7.98 | 10.52 | mW | extracted, ring_tx |
| power-down current | en low, ff_hot, worst of equal and split supplies | | | 1.10 | uA | extracted, pdown |
| spur at ANT | 20 mVpp square at fm/64 on vdrv, largest line from fm/64 to 8fm, worst carrier phase | -52.6 | -46.9 | -39.2 | dBc | extracted, spur |
| spur at ANT | the same, vdd 1.32 V and vdrv 1.08 V, ss_cold and ss_hot | -40.3 | | -39.3 | dBc | extracted, spur |
| clock receiver start-up | to full swing and 45 to 55% duty | 8.6 | 11.0 | 15.3 | ns | schematic, clkrx_start |
| duty cycle of I and Q at the switch gates | | 48.8 | 49.0 | 49.1 | % | extracted, ring_tx |
| I-to-Q spacing at the switch gates | Tm/4 = 306.1 ps | 306.6 | 307.0 | 308.7 | ps | extracted, ring_tx |
| gate rise and fall time at the switch gates | 10 to 90%, mean of the four gates | 61.9, 67.1 | 73.6, 73.9 | 104.1, 106.6 | ps | extracted, ring_tx |
| switch on-resistance | one switch, gate at vdrv, 0 V across | 2.58 | 2.59 | 3.47 | ohm | extracted, model bench's block run |
| TX-to-ANT IIP3 (stretch) | two tones at 189 and 190 fm/64, -9 and -3 dBm a tone, tt | | +30.7 | | dBm | extracted, iip3 |

The min and max columns are the least and greatest of the four corners; typ is tt. The gate edges are given as
rise and fall at ff_hot, tt and ss_hot, and they differ by 8.65% at most (ff_hot). The mismatch minimum is sample 6
of the ten at ff_hot (17.85 to 18.13 dB, `make ring-mismatch-fast`), the corner of the lowest isolation; the ten
at tt read 19.31 to 19.81 dB.
The power-down current is specified at ff_hot alone. The IIP3 stretch figure was run at tt alone, and it holds for
tones up to about -3 dBm a tone; the intercept read at higher levels falls to +19.6 dBm at +6 dBm (Two-tone
linearity). The switch on-resistance is given here alone, from the model bench's dc steps through one switch of
each quad, and the other documents refer to this row.

Loss and isolation across the band, from the model at tt with the extracted-core points of ring_tx:

![loss and isolation across the band](datasheet_band.png)

The centre isolation is the lowest point of the band because at fin = 3 fm the quads fold the conjugate image
of the carrier onto the carrier itself, so loss and isolation depend on the carrier's phase against the clock:

![loss and isolation against carrier phase](datasheet_phase.png)

## Application information

### Power-up

en must be low while vdd ramps. The sequencer has no power-on reset of its own, and a low en clears its every
flop and holds rx_on, div_run, drv_en and ready low. The switch gates are then pulled to vss and the driver
header is open, so the macro draws its power-down current, at most 1.10 uA at ff_hot. The power-up run reads
1.44 uA at ff_hot in the first 40 ns after a 100 ns ramp (`doc/notes/powerup.rst`). vdd and vdrv may ramp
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
| 2.40 GHz, 1.600 GHz | tt | 3.29 | 19.92 | extracted, `make tracking-clock` |
| 2.40 GHz, 1.600 GHz | ff_hot | 3.44 | 18.19 | extracted, `make tracking-clock` |
| 2.48 GHz, 1.653 GHz | tt | 3.37 | 19.39 | extracted, `make tracking-clock` |
| 2.48 GHz, 1.653 GHz | ff_hot | 3.34 | 17.87 | extracted, `make tracking-clock` |

### Port match

The TX port is poorly matched. Its input is about 40 - j15 ohm differential at 2.45 GHz (the direct term of its
reflection, 0.44, with 0.07 more from the folded image), and its return loss is 5.74 to 5.89 dB at the centre,
worst over carrier phase, and about 7 dB at the band edges. ANT reads 13.9 to 17.6 dB. The cells' capacitors and
windings trade this match against the centre isolation, and the windings of 3.465 nH were chosen on that trade
for 0.26 dB more at TX and 1.8 dB more at ANT than 3.3 nH gave, at 0.76 dB of isolation
(`doc/notes/port-match-trade.rst`). No value of the cells reaches 10 dB at TX. A transmitter
that is specified into 50 ohm therefore sees a reflection of about 0.5, and delivers 0.6 to 1.4 dB less than its
available power. The table gives `ring_tx` at tt from a TX source that is not 50 ohm a leg, with 0 dBm
available from it; loss and isolation are against that available power, and the return loss is against the
source's own resistance.

| TX source, each leg | loss (dB) | isolation (dB) | return loss (dB) | power delivered at TX (dBm) | source, run |
|---|---|---|---|---|---|
| 50 ohm | 3.33 | 19.59 | 5.74 | -1.35 to -0.62 | extracted, ring_tx |
| 92.86 ohm (reflects +0.3 against 50 ohm) | 4.85 | 20.76 | 3.06 | -2.96 to -1.84 | extracted, `make source-mismatch` |
| 26.92 ohm (reflects -0.3 against 50 ohm) | 2.86 | 19.16 | 10.08 | -0.45 to -0.10 | extracted, `make source-mismatch` |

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
| fin - 2fm | 0.817 | -19.6 (-18.8, ss_cold) | -69.3 (-68.4, ss_cold) | -14.1 (-13.2, ss_cold) | -69.6 (-67.2, ss_hot) |
| 2 fm | 1.633 | -61.1 (-60.9, ff_hot) | -60.9 (-51.2, ss_cold) | -63.6 (-62.2, ss_cold) | -42.5 (-35.6, ss_cold) |
| fin | 2.450 | tone | -53.8 (-53.7, ff_hot) | isolation | -52.8 (-52.8, ss_hot) |
| 4 fm | 3.267 | -61.4 (-59.4, ss_cold) | -26.8 (-25.8, ff_hot) | -61.2 (-61.1, ss_cold) | -26.1 (-25.2, ff_hot) |
| fin + 2fm | 4.083 | -19.2 (-18.8, ff_hot) | -64.5 (-63.4, ff_hot) | -13.8 (-13.0, ff_hot) | -57.8 (-56.6, ss_cold) |
| 6 fm | 4.900 | -62.6 (-62.1, ss_cold) | -50.5 (-47.8, ss_cold) | -61.8 (-61.8, tt) | -24.3 (-23.0, ff_hot) |
| fin + 4fm | 5.717 | -19.4 (-18.7, ff_hot) | -72.4 (-69.7, ff_hot) | -20.3 (-20.1, ss_cold) | -57.9 (-56.8, ff_hot) |
| 8 fm | 6.533 | -67.0 (-67.0, tt) | -32.0 (-32.0, tt) | -66.6 (-66.6, tt) | -27.1 (-25.5, ff_hot) |

At ANT the differential lines at 0.817, 4.083 and 5.717 GHz sit 19 to 20 dB under the TX tone. The antenna path
therefore needs a band filter for 2.40 to 2.48 GHz between ANT and the antenna, with at least the rejection that
the reader's emission mask asks at 0.82, 4.08 and 5.72 GHz less 19 dB. At RX the same lines are 13.8 to 20.3 dB under
the TX tone, where the receiver's own band filter takes them. The common-mode lines at 4fm, 6fm and 8fm reach
-23 to -26 dBm at ff_hot. A balun or a differential LNA rejects them by its common-mode rejection, and a port
that leaves common mode open instead of terminating it in 25 ohm sees a higher common-mode voltage than these
benches. The gate edges are equal within 10% at every corner, and what remains of these lines follows the
overlap of each phase with its complement.

A ripple on vdrv moves the drivers' delay and with it the phase of these lines, so they carry the ripple's
sidebands, and these sidebands, not the carrier's own, are the largest spurs at ANT. The spur rows under
Electrical characteristics read every fm/64 bin from fm/64 to 8fm that is not a multiple of fm, and at every
corner and supply split that was run their largest line is a sideband of a line at a multiple of fm
(note "ANT spur from the driver supply's ripple").

The model gives the lines up to 10 GHz (its own record, `doc/model.md`). It has no gate feedthrough, so it shows
none of the common-mode lines, and the table above replaces it where the two differ.

![lines at ANT and RX](datasheet_spectrum.png)

### Two-tone linearity

Two tones at 189 and 190 of fm/64 (2.4113 and 2.4241 GHz) were driven into TX at equal levels from -12 to +6 dBm a
tone, and the IM3 products were read at bins 188 and 191 at ANT, on the extracted core at tt (`make iip3-sweep`,
reltol 1e-5, 34.6 ns of settling ahead of a 64 Tm window). The floor is what the product bins hold with the upper
tone alone at the same level. The slope of each product is taken from the level below.

| tone level (dBm) | output tone (dBm) | IM3 188 (dBm) | IM3 191 (dBm) | floor 188, 191 (dBm) | slope 188, 191 (dB/dB) |
|---|---|---|---|---|---|
| -12 | -15.22 | -101.9 | -101.6 | -128.1, -127.6 |  |
| -9 | -12.22 | -92.8 | -92.0 | -113.5, -126.4 | 3.03, 3.19 |
| -6 | -9.22 | -84.1 | -83.0 | -111.7, -124.6 | 2.88, 3.00 |
| -3 | -6.22 | -74.6 | -73.5 | -110.5, -127.3 | 3.19, 3.16 |
| 0 | -3.24 | -57.9 | -57.8 | -107.9, -118.3 | 5.54, 5.24 |
| +3 | -0.40 | -37.9 | -38.0 | -101.5, -121.7 | 6.67, 6.61 |
| +6 | +2.04 | -25.2 | -25.3 | -94.4, -114.5 | 4.25, 4.24 |

Up to -3 dBm a tone the products rise 2.88 to 3.19 dB a dB, 20.7 dB or more above the floor, and the sweep takes its
intercept from -12 and -6 dBm a tone, the pair 6 dB or more apart with the lowest upper level whose slopes both hold
3 +- 0.3 with the products 20 dB or more above the floor: +30.9 dBm. The `iip3` bench of the sign-off runs -9 and -3
dBm a tone and reads +30.7 dBm, with slopes of 3.04 and 3.08 dB a dB and the product at 188 20.7 dB above the floor
at -9 dBm, 0.7 dB more than the margin that it asks. From -3 to +3 dBm a tone the products rise 5.2 to 6.7 dB a dB
while the gain moves by under 0.2 dB. Read at each level, the intercept is +31.2 dBm at -12 dBm a tone, +30.9 dBm at
-9 and -6 dBm, +30.7 dBm at -3 dBm, +27.3 dBm at 0 dBm, +21.8 dBm at +3 dBm and +19.6 dBm at +6 dBm, so every level
reads above the +12 dBm of the stretch row, the last by 7.6 dB, and the +30.9 dBm figure describes tones up to about
-3 dBm. On an earlier cut of the core the products at -12 dBm a tone moved by 1.0 and 1.7 dB from reltol 1e-5 to
1e-6 (`signoff sim corners/iip3_sweep.toml iip3_level --corner tt --samples 0 --at level_dbm=-12 --at
sim_reltol=1e-6`), so the lowest level is the least certain.

![output tone and IM3 against input level](datasheet_iip3.png)

The dashed lines have slopes of 1 and 3 through the tone and the lower product at -6 dBm a tone, the upper level of
the pair taken, and meet at the intercept.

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
every ring node is a pin on TopMetal2 at the core's edge. Wiring adds 0.598 to 0.661 ohm in series with each
switch path (Magic's resistance extraction at typical sheet and via resistances, `make rf-resistance`), over the
0.5 ohm budget, and 0.7 to 1.3 ohm in series with the lattice capacitors of each ring node
(`doc/notes/layout-rfcore.rst`). Every figure above simulates the capacitance extraction of this core. The table
sets `ring_tx` on the resistance extraction beside it, centre phases only. At ss_hot every wire resistor is multiplied by 2.22, the largest ratio of the
kit's high-resistance corner to its typical values, which bounds the worst case from above.

| extraction | corner | loss (dB) | centre isolation (dB) | run |
|---|---|---|---|---|
| capacitance, as signed off | ss_hot | 3.61 | 20.65 | `ring_tx` of the whole `signoff run signoff/dipring.toml` |
| resistance, wires x 2.22 | ss_hot | 4.61 | 24.72 | `make rf-resistance`, centre phases, earlier core (below) |
| capacitance, as signed off | ff_hot | 3.37 | 18.00 | `ring_tx` of the whole `signoff run signoff/dipring.toml` |
| resistance, typical wires | ff_hot | 3.92 | 18.45 | `make rf-resistance`, centre phases, earlier core (below) |

Loss and centre isolation hold their rows on the resistance extraction. Those runs were made on the core before
its source buses were set 5 um apart, with the drivers' enable gate still on vdrv, and were not repeated, since
each took 88 to 115 minutes; on that core the switch paths read 0.576 to 0.629 ohm of wiring. The band-edge runs on
the resistance extraction were not made, because each takes 2.3 to 2.9 times a centre run; on the capacitance
extraction the edges read 25.4 and 25.3 dB at ff_hot.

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
ends of lw and k leave the least margin (17.24 and 17.53 dB).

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
| nominal | none | 3.37 | 18.00 | 18.00 | 25.37 | 25.27 | 5.79 |
| l-plus-5 | lw 3.638 nH, every winding | 3.30 | 17.24 | 17.24 | 23.93 | 23.71 | 6.04 |
| l-minus-5 | lw 3.292 nH, every winding | 3.50 | 18.80 | 18.80 | 27.05 | 27.12 | 5.52 |
| k-0.65 | k = 0.65 | 3.46 | 18.49 | 18.49 | 26.33 | 26.33 | 5.64 |
| k-0.75 | k = 0.75 | 3.30 | 17.53 | 17.53 | 24.53 | 24.35 | 5.94 |
| arm-q-15 | 6.05 ohm a winding, arm Q = 15 | 3.72 | 18.56 | 18.56 | 26.04 | 25.98 | 5.84 |
| cell-ar-plus-2 | lw 3.534 nH in `xcoil_ar` alone | 3.35 | 17.83 | 17.83 | 24.97 | 24.90 | 5.81 |
| copper-70c | 4.16 ohm a winding, Q = 12.8 | 3.45 | 18.14 | 18.14 | 25.54 | 25.45 | 5.80 |

## Limitations

- The clock receiver, divider and sequencer are not drawn; their figures come from their schematics, and the
  sequencer from RTL and its synthesised netlist.
- The coils are lumped models with an estimated lead capacitance of 5 fF an end; their layout is the
  integrator's.
- The noise of the switched ring is not simulated; ngspice has no periodic noise analysis.
- The I/Q timing budget of 12 ps is missed at ss_cold (13.03 ps mean plus three sigma, 200 samples of the clock
  chain into the extracted core, `make clock-mismatch-slow`), with every row still met.
