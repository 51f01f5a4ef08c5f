Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, supply, temperature and passives that the
specification's ranges allow, outside CI, with ``make crossed`` (configuration ``corners/crossed.toml``, which adds
seven crossed corners to the locked four). These runs used the schematic of the first cut, before the core was
drawn. ``ring_tx`` had been run at the same crossings before, and every isolation held, the lowest 19.41 dB at ss,
1.32 V, -20 C.

.. list-table::
   :header-rows: 1

   * - corner
     - ``clkrx_start`` (ns, duty %)
     - ``clkrx_loop`` PM (deg)
     - ``clockchain`` spread (ps)
     - ``pdown`` (uA)
     - ``ring_rx`` loss (dB)
   * - ss, 1.32 V, -20 C, wcs
     - 12.9, 49.7
     - 114.7
     - 2.27
     - 0.23
     - 3.53
   * - ff, 1.08 V, 70 C, bcs
     - 9.8, 49.7
     - 112.3
     - 1.27
     - 1.25
     - 3.47
   * - ss, 1.08 V, 70 C, bcs
     - 9.8, 49.1
     - 130.1
     - 0.21
     - 0.21
     - 3.53
   * - ff, 1.32 V, -20 C, wcs
     - 12.9, 49.9
     - 109.2
     - 1.65
     - 0.30
     - 3.50
   * - ff, 1.32 V, 70 C, wcs
     - 13.5, 50.1
     - 106.8
     - 2.77
     - 1.30
     - 3.57
   * - sf, 1.2 V, 70 C
     - 11.0, 49.5
     - 111.5
     - 3.51
     - 0.59
     - 3.42
   * - fs, 1.2 V, -20 C
     - 11.0, 49.7
     - 115.2
     - 5.80
     - 0.24
     - 3.39

The clock chain was also run with vdd and vdrv split, vdrv at 1.32 V on the four corners with vdd at 1.08 V and
at 1.08 V on the four with vdd at 1.32 V. The spread stayed within 0.73 to 2.55 ps. The gate duty cycle moves with
the split, because the drivers switch at their own supply's mid-rail, from 46.7% (ff, 1.08 V, 70 C, vdrv 1.32 V)
to 54.1% (ss, 1.32 V, -20 C, vdrv 1.08 V), where the straight and cross gates overlap by 100 ps a period.
``ring_tx`` at those two cases read 20.90 and 20.41 dB centre isolation, 28.0 dB at the edges in the second, and
3.27 and 3.67 dB loss.

No block stopped working or missed a row at a crossed corner, so no case was added to the locked corners.
