Crossed corners
===============

``make crossed`` (``signoff sim sweeps/crossed.toml bal limsq buf ref``) runs each block's shortest testbench once at the crossings of process, passives, temperature and supply that the specification's ranges allow, outside CI. The limiter and the squarer are their extracted layouts, the other blocks schematics. The locked corners of CI are not changed by these runs.

.. list-table:: Corners
   :header-rows: 1

   * - name
     - HBT
     - rppd, rsil and cmim
     - temperature
     - vcc
   * - slow_hbt_bcs_cold
     - slow (wcs)
     - low values (bcs)
     - -20 C
     - 3.465 V
   * - fast_hbt_wcs_hot
     - fast (bcs)
     - high values (wcs)
     - 85 C
     - 3.135 V
   * - typ_hbt_wcs
     - typical
     - high values (wcs)
     - 27 C
     - 3.3 V
   * - typ_hbt_bcs
     - typical
     - low values (bcs)
     - 27 C
     - 3.3 V

``make between`` runs the Vce survey of every npn13G2 of the whole circuit at 13 and 21 GHz at three corners between the locked ones (sweeps/between.toml): fast_3v40_60c (ff, 3.40 V, 60 C), typ_3v38_50c (tt, 3.38 V, 50 C) and slow_3v20_10c (ss, 3.20 V, 10 C).

Neither ``make crossed`` nor ``make between`` has been run on the shipped cells, so this page gives no figures. signoff/pending lists the crossed corners as open.
