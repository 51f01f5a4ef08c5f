ANT spur from the driver supply's ripple
========================================

Once the spur figure read every fm/64 bin up to 8 fm, it reached -34.18 dBc at ss_cold and -35.27 dBc at ss_hot
with vdd at 1.32 V and vdrv at 1.08 V, both at 5.704 GHz, the ripple's lower sideband on the switched branch's line
at fin + 4fm (``signoff sim signoff/dipring.toml spur --corner ss_cold,ss_hot --at vdd=1.32``, extracted core).
With both supplies at the corner voltage it read -36.62 dBc at ss_cold. The sidebands are phase modulation. Read
from that run's waveforms, the product of the upper and lower sideband over the square of their line lies at 166 to
178 degrees on the lines at fm and 7fm, where amplitude modulation would put it at 0. The ripple moved the drivers'
delay, and all four phases moved together. A common shift of the phases turns the line at fin + 2k fm by 2k times
fm's phase and leaves the carrier alone. The ``clockchain`` bench's ``delay_i_ps``, from the core's I pin to its
gate, fell by 0.61 ps for every mV on vdrv at ss_cold (330.82 and 318.63 ps at 1.07 and 1.09 V, ``--at
vdrv=1.07,1.09``, extracted). With vdd above vdrv the NAND enable gate, on vdrv_sw, also took phases that swung
above its own supply, and the gate duty cycle rose from 50.58% to 54.47% (``clockchain`` at ss_cold, extracted),
which made the lines about 2 dB larger.

The NAND now runs on vdd with the phases it receives, so its delay no longer follows vdrv, and the phases cross
into vdrv_sw at the first inverter. That inverter's NMOS is driven from vdd, so its delay rises with vdrv and
offsets part of the later stages' fall. The delay's slope at ss_cold fell to 0.34 ps a mV (319.56 and 312.75 ps),
and at tt from 0.40 to 0.24 ps a mV. The header, the three inverters and their sizes, the quads and the RF wiring
are unchanged, and the rows of the specification were kept by the whole sign-off run. With both supplies at the
corner voltage the gate duty cycle is now 49.0 to 49.1% at every corner, where it was 49.2 to 50.6%. With vdd above
vdrv it falls to 46.5% at the slow corners, a gap of 85 ps where the switches overlapped by 110 ps before, and
``ring_tx`` there reads 3.46 and 3.52 dB of loss and 17.58 and 17.89 dB of isolation at ss_cold and ss_hot, where
it read 3.80 and 3.92 dB and 18.78 and 19.35 dB (``--at vdd=1.32``, extracted). With vdrv above vdd the duty cycle
rises to 53.8%, and ``ring_tx`` reads 3.78 and 3.89 dB of loss, 17.24 and 17.74 dB of isolation and 5.17 and 5.22
dB of TX return loss, where it read 3.41 and 3.48 dB, 18.95 and 19.52 dB and 5.72 and 5.74 dB (``--at vdrv=1.32``).
The split that costs loss and isolation is therefore now the other one, and loss, isolation and the spur hold their
limits there.

Spur at ANT, largest line over every fm/64 bin up to 8 fm, worst carrier phase, extracted core, "after" on the
present core, whose source buses were later set 5 um apart (note "Wide TopMetal2 lines too close over long runs");
that change moved the spur and ``ring_tx`` figures of this note by 0.04 dB or less:

.. list-table::
   :header-rows: 1

   * - corner, vdd and vdrv
     - before (dBc)
     - after (dBc)
   * - ss_cold, 1.32 and 1.08 V
     - -34.18
     - -39.31
   * - ss_hot, 1.32 and 1.08 V
     - -35.27
     - -40.32
   * - ss_cold, 1.08 and 1.32 V
     - -43.71
     - -47.98
   * - ss_hot, 1.08 and 1.32 V
     - -43.68
     - -47.81
   * - ss_cold, both 1.32 V
     - -43.18
     - -48.66
   * - ss_hot, both 1.32 V
     - -42.63
     - -48.62
   * - tt
     - -43.19
     - -46.93
   * - ss_cold
     - -36.62
     - -39.21
   * - ss_hot
     - -37.14
     - -39.97
   * - ff_hot
     - -47.25
     - -52.61

The split and equal runs are ``signoff sim signoff/dipring.toml spur`` with ``--corner`` and ``--at vdd=1.32`` or
``--at vdrv=1.32`` on each tree, the runs with both supplies at 1.32 V a copy of the configuration with a row at
both. Cross-coupled inverters between the NAND outputs of I and Ib and of Q and Qb were tried first on the core's
schematic and not kept. At 4 um NMOS and 8 um PMOS they halved the duty cycle's movement between split and equal
supplies, but moved the spur at ss_cold with vdd above vdrv only from -33.13 to -34.96 dBc and the delay's slope
only from 0.63 to 0.57 ps a mV, because they align a phase with its complement and do nothing against a shift of
all four. The NAND on vdd read -38.42 dBc in the same case on the schematic.
