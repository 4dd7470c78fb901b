Crossed corners
===============

Each block's shortest testbench was run once at the crossings of process, passives, temperature and supply that the specification's ranges allow, outside CI, with ``make crossed`` (``signoff sim sweeps/crossed.toml bal limsq buf ref``) on 2026-12-20. The limiter and the squarer are their extracted layouts, the other blocks schematics. The balun and buffer benches were run again the same day with ``signoff sim sweeps/crossed.toml bal`` and ``signoff sim sweeps/crossed.toml buf``, after they were brought to the circuit (the balun bench had the squarer's old port list, the buffer bench the buffer's old coil and an unloaded next limiter); their first runs were not used. The locked corners of CI are not changed by these runs.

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

Figures, read from the run logs. The balun bench runs 13, 17 and 21 GHz, the limiter-squarer bench 17 GHz, and the buffer bench 26, 34 and 42 GHz at the output; a dash is a figure that the run did not print.

.. list-table:: Results
   :header-rows: 1

   * - figure
     - slow_hbt_bcs_cold
     - fast_hbt_wcs_hot
     - typ_hbt_wcs
     - typ_hbt_bcs
   * - balun: input return loss, least (dB)
     - 14.8
     - 12.4
     - 12.4
     - 14.9
   * - balun: drive at the limiter's bases, least (mV)
     - 181.8
     - 223.6
     - 212.8
     - 191.5
   * - balun: 2f at the limiter's bases, worst (dBc)
     - -35.0
     - -32.1
     - -32.4
     - -33.7
   * - balun: imbalance at f, worst (dB, deg)
     - 2.10, 2.3
     - 2.83, 4.8
     - 2.41, 8.4
     - 2.52, 1.9
   * - limiter: output swing (mV)
     - 846
     - 806
     - 707
     - 967
   * - limiter: cascode Vce, least to most (V)
     - 0.850 to 1.546
     - **0.663** to 1.291
     - 0.820 to 1.377
     - 0.707 to 1.499
   * - squarer: LO and RF port (mV)
     - 338, 394
     - 403, 361
     - 349, 310
     - 389, **460**
   * - squarer: quad Vce, least to most (V)
     - 0.954 to 1.320
     - 0.724 to 1.112
     - 0.878 to 1.202
     - 0.810 to 1.258
   * - limiter-squarer: 2f at the buffer (dBm), f and 3f below it (dBc)
     - 1.9; 67.4, 66.9
     - 5.1; 69.7, 64.2
     - 2.1; 68.3, 64.9
     - 4.9; 69.4, 64.8
   * - limiter-squarer: Vce_max warnings
     - 0
     - 0
     - 0
     - 0
   * - buffer: compression at 26 and 34 GHz (dB)
     - 0.58, -0.10
     - **1.07, 1.14**
     - **1.09, 1.04**
     - 0.71, 0.19
   * - buffer: gain at 26, 34 and 42 GHz (dB)
     - 8.6, 10.1, 8.7
     - 9.9, 11.3, 11.3
     - 8.8, 10.1, 9.6
     - 9.7, 11.4, 10.6
   * - buffer: steps with a Vce_max warning
     - 0
     - **454** (42 GHz, cascodes)
     - 0
     - 0
   * - reference: supply current after start-up (mA), start-up branch share
     - 1.16, 0.49%
     - 1.28, 0.41%
     - 1.09, 0.47%
     - 1.34, 0.43%

What failed
-----------

- The limiter cascode falls to 0.663 V at fast_hbt_wcs_hot (bold), under the 0.7 V floor that the tran bench holds at the locked corners. Hot, fast HBTs have the least Vbe, so the cascode's emitter sits highest under a base that is a fixed share of vcc, and the limiter swings most there. The one attempt so far, the cascode bias moved from 0.884 to 0.875 of vcc for the locked corners, was outweighed by the 4% larger tail: it was 0.677 V before both. A lower base would pass 1.6 V at fast_cold 13 GHz (1.573 V now). It stays listed in signoff/pending.
- The RF port reaches 460 mV at typ_hbt_bcs (bold), against 250 to 350 mV in Cedrim architecture, Budgets; its 3f stays 28.4 dB down and the squarer's f and 3f stay more than 61 dB below 2f. It is part of the rf_port row in signoff/pending.
- The buffer compresses more than 1 dB at 26 and 34 GHz at fast_hbt_wcs_hot and typ_hbt_wcs (bold), as at the locked corners; part of the buffer_compression row in signoff/pending.
- The buffer's cascodes pass 1.6 V at 42 GHz at fast_hbt_wcs_hot in the buffer bench (bold), which drives the buffer harder than the squarer does; as at slow_hot 34 GHz among the locked corners, it is the buffer_cascode_vce row in signoff/pending.
- The balun's 2f at the limiter's bases (-32.1 dBc worst) and its drive (181.8 mV least) are as at the locked corners, part of the balun_2f and balun_drive rows.

Nothing else stopped or left its range: the reference starts at every crossing, the limiter-squarer bench prints no Vce_max warning, and its 2f at the buffer is 1.9 dBm or more.
