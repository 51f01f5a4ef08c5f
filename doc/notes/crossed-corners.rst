Crossed corners
===============

Every block's shortest bench and the circulator in both directions ran once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, outside CI, with ``make crossed JOBS="-j 7"``
(configuration ``corners/crossed.toml``, which adds seven crossed corners to the locked four). The run simulated the
extracted core with the redrawn switch quads, as every CI bench does. ``ring_tx`` gives the TX-to-ANT loss, the
centre isolation and the lower of the two band-edge isolations, ``ring_rx`` the ANT-to-RX loss, each worst over
carrier phase.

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
     - 2.64
     - -0.02
     - 3.57, 18.06, 25.58
     - 3.57
   * - ff, 1.08 V, 70 C, bcs
     - 9.8, 49.7
     - 112.3
     - 1.43
     - 1.04
     - 3.37, 19.57, 30.59
     - 3.41
   * - ss, 1.08 V, 70 C, bcs
     - 9.8, 49.1
     - 130.1
     - 0.62
     - 0.03
     - 3.46, 19.95, 30.30
     - 3.46
   * - ff, 1.32 V, -20 C, wcs
     - 12.9, 49.9
     - 109.2
     - 1.72
     - 0.08
     - 3.54, 18.60, 29.17
     - 3.55
   * - ff, 1.32 V, 70 C, wcs
     - 13.5, 50.1
     - 106.8
     - 2.95
     - 1.08
     - 3.61, 18.75, 27.68
     - 3.64
   * - sf, 1.2 V, 70 C
     - 11.0, 49.5
     - 111.5
     - 3.88
     - 0.36
     - 3.46, 19.53, 30.39
     - 3.46
   * - fs, 1.2 V, -20 C
     - 11.0, 49.7
     - 115.2
     - 6.00
     - 0.01
     - 3.29, 18.84, 28.68
     - 3.29

The lowest isolation, 18.06 dB, is at ss, 1.32 V, -20 C with slow passives, where the kit's capacitor corner
raises every cell's capacitance by 10% while the coils stay. It lies 0.13 dB above the locked corners' lowest
(17.93 dB at ff_hot). The greatest loss is 3.61 dB (ff, 1.32 V, 70 C, slow passives) against 3.68 dB at ss_hot.
At ss, 1.32 V, -20 C the power-down current reads -0.02 uA, a net current of about 20 nA back into the supplies
from leakage, not a consumption.

The clock chain was also run with vdd and vdrv split, vdrv at 1.32 V on four corners with vdd at 1.08 V and at
1.08 V on four with vdd at 1.32 V. The spread stayed within 0.65 to 2.82 ps. The gate duty cycle moves with the
split, because the drivers switch at their own supply's mid-rail, from 46.0% (ff, 1.08 V, 70 C, vdrv 1.32 V) to
54.5% (ss, 1.32 V, -20 C, vdrv 1.08 V). ``ring_tx`` was not run with split supplies in this run.

No block stopped working or missed a row at a crossed corner, so no case was added to the locked corners.
