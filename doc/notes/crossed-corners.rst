Crossed corners
===============

Every block's shortest bench and the circulator in both directions ran once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, outside CI, with ``make crossed JOBS="-j 4"``
(configuration ``corners/crossed.toml``, which adds seven crossed corners to the locked four). The run simulated the
extracted core with the drivers' enable gate on vdd and the quads' source buses 5 um apart, as every CI bench does.
``ring_tx`` gives the TX-to-ANT loss, the centre isolation and the lower of the two band-edge isolations,
``ring_rx`` the ANT-to-RX loss, each worst over carrier phase.

.. list-table::
   :header-rows: 1

   * - corner
     - ``clkrx_start`` (ns, duty %)
     - ``clkrx_loop`` PM (deg)
     - ``clockchain`` spread (ps)
     - ``pdown`` (uA)
     - ``ring_tx`` loss, isolation centre and edge (dB)
     - ``ring_rx`` loss (dB)
   * - ss, 1.32 V, -20 C, wcs
     - 12.9, 49.7
     - 114.7
     - 2.59
     - -0.02
     - 3.55, 18.26, 26.74
     - 3.55
   * - ff, 1.08 V, 70 C, bcs
     - 9.8, 49.7
     - 112.3
     - 1.40
     - 1.06
     - 3.33, 19.97, 32.90
     - 3.37
   * - ss, 1.08 V, 70 C, bcs
     - 9.8, 49.0
     - 130.1
     - 0.83
     - 0.03
     - 3.36, 21.13, 38.57
     - 3.37
   * - ff, 1.32 V, -20 C, wcs
     - 12.9, 49.9
     - 109.2
     - 1.74
     - 0.09
     - 3.53, 18.67, 29.66
     - 3.54
   * - ff, 1.32 V, 70 C, wcs
     - 13.5, 50.1
     - 106.8
     - 2.97
     - 1.11
     - 3.60, 18.85, 28.30
     - 3.63
   * - sf, 1.2 V, 70 C
     - 11.0, 49.5
     - 111.5
     - 3.80
     - 0.36
     - 3.43, 19.90, 32.76
     - 3.43
   * - fs, 1.2 V, -20 C
     - 11.0, 49.7
     - 115.2
     - 5.98
     - 0.02
     - 3.26, 19.20, 30.57
     - 3.27

The lowest isolation, 18.26 dB, is at ss, 1.32 V, -20 C with slow passives, where the kit's capacitor corner
raises every cell's capacitance by 10% while the coils stay. It lies 0.27 dB above the locked corners' lowest
(18.00 dB at ff_hot). The greatest loss is 3.60 dB (ff, 1.32 V, 70 C, slow passives) against 3.61 dB at ss_hot.
At ss, 1.32 V, -20 C the power-down current reads -0.02 uA, a net current of about 20 nA back into the supplies
from leakage, not a consumption.

The clock chain was also run with vdd and vdrv split, vdrv at 1.32 V on four corners with vdd at 1.08 V and at
1.08 V on four with vdd at 1.32 V. The spread stayed within 0.48 to 2.92 ps. The gate duty cycle moves with the
split, because the phases cross from vdd into vdrv at the drivers' first inverter, from 46.5% with vdd at 1.32 V
and vdrv at 1.08 V to 53.9% with vdd at 1.08 V and vdrv at 1.32 V. ``ring_tx`` was not run with split supplies
in this run; at ss_cold and ss_hot loss, isolation and the spur hold their limits both ways (note "ANT spur from the driver supply's
ripple").

No block stopped working or missed a row at a crossed corner, so no case was added to the locked corners.
