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

RESULTS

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

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Yosys, Python 3
with numpy and pytest, and the sign-off command `signoff`. Only `SIGNOFF PASS`, the last line of a whole
`signoff run`, is signed off; any other verdict leaves the rows listed in `signoff/pending` open.

| command | what it does |
|---|---|
| `make` | builds every netlist and the sequencer from source, then runs the circulator at the typical corner and prints its loss and isolation |
| `make test` | the measurement's unit tests and the sequencer's Icarus tests |
| `make clock-mismatch` | 200 mismatch samples of the clock chain |
| `make iip3` | the two-tone intercept at the typical corner |
| `signoff run signoff/dipring.toml` | every bench at every corner against the specification's limits |
