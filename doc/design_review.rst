Design review
=============

The plan of Cedrim was reviewed before design by reviewers who had no part in it. They worked cases by hand from the kit's model cards and ran no circuit simulation. A second review of the plan followed, and its cases S1 and S2 were run as noted below. Each finding is listed with its failing case, severity, fix and the test or run that covers it. Figures are from the whole signoff run of 2026-12-19 on schematic netlists unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Both squarer ports took the limiter output in phase, so the squared limiter harmonics cost 2.2 to 5.5 dB of 2f.
     - blocker
     - The quad takes a CR high-pass and the lower pair an RC low-pass, both near 16.5 GHz. The ports measure 90.4 to 90.9 degrees apart in the limiter-squarer block bench.
     - tran rows p2f_typical and p2f. p2f_typical is met at all five tones (-4.0 dBm worst). p2f misses at the slow corners and stays open.
   * - R2
     - Bias levels were PTAT drops in rsil, so the lower pair saturated at slow_hot and the quad reached 1.6 V at fast_cold.
     - blocker
     - Quad and cascode bases hang from vcc, the lower pair's emitter level and every degeneration are PTAT drops in rppd, and the balun's devices sit under a cascode or a collector drop.
     - Own rows tran_soa_warnings (0 in all 20 runs) and squarer_vce_min (0.78 V at slow_hot). The load copy of the limiter is loaded by its own squarer, because unloaded its cascodes exceeded 1.6 V.
   * - R3
     - The leak budget took 2.6 mV of Vbe offset per unit of area error. The kit's area draw also scales re and the knee current.
     - blocker
     - Matched devices are separate instances (16 a side in the limiter, 8 in the lower pair, 4 a quad device). The offset deck, benches/offset.sp, run by ``cd benches && SPICE_USERINIT_DIR=../sim ngspice -b offset.sp``, gives 31, 35, 43 and 58 mV per unit of area at 0.1, 0.25, 0.5 and 1 mA per unit (mean magnitude of eight draws).
     - hd1_mismatch, 16 fixed seeds at tt. Worst 26.9 dBc at 13 GHz, met. The error model and its population of 10,000 are not built.
   * - R4
     - Quad emitters carry 2f in common mode, which reaches the output through the buffer's common-mode gain.
     - major
     - Small high-density tails in the limiter and squarer, a centre-tapped coil on the squarer, and a buffer with separate tails on a centre-tapped coil, whose common-mode load is l(1-k). Two separate buffer coils left 18.1 dB at tt 21 GHz.
     - Own row output_cm_2f: 28.0 dB worst at tt, 20.1 dB at slow_hot 21 GHz, open. amplitude_imbalance is met (0.41 dB) and phase_error is open (11.3 deg at slow_hot 21 GHz).
   * - R5
     - The balun's CE output pole with the limiter's input capacitance gave 3 to 4.3 dB of imbalance at 21 GHz.
     - major
     - cedrim_bal has a coil port on its CE load (550 pH at the top level) and a 38 fF lead across the CE degeneration.
     - tran prints bal_imb_db. It is 2.3 dB at tt and up to 4.4 dB at fast_cold 21 GHz, listed in signoff/pending.
   * - R6
     - CI time was twice the budget.
     - major
     - The crossed-quad fault is held by p2f_typical alone (5 runs at tt), and the startup bench sets its own step.
     - One tran run takes 87 s of CPU time. ``bash .ci/run`` took 883 s on 8 cores (106 CPU minutes). Both are recorded in the README.
   * - R7
     - A 20 mA floor passes a half-started reference, and power-up stress would count as SOA warnings.
     - minor
     - The startup bench prints the current against a forced-start run, the start-up branch share and the peak Vce of the ramp, and counts SOA warnings from 1 us after the ramp.
     - Own rows startup_current_ratio (0.99998 worst), startup_branch_share (0.54 % worst) and startup_soa_warnings (0), at every corner and both ramps.
   * - R8
     - A 300 fF coupling capacitor against a 15 fF base put 475 mV on the RF port.
     - minor
     - The RF port level is set by the RC network and a cap_cmim divider.
     - The limiter-squarer block bench prints 255 to 339 mV on the RF port at tt. No row holds it.
   * - S1
     - The model bench makes one transistor run at one tone, so an output pole misplaced by the model passes at 17 GHz while it is 2.5 dB off at 21 GHz.
     - major
     - The model bench must compare with transistor runs at 13, 15, 17, 19 and 21 GHz at typical and report the largest difference.
     - Not built yet. The rule stands in the error model's row of signoff/pending.
   * - S2
     - Balun imbalance puts common mode at f on the limiter's tail, which turns into differential 2f and leaks as h2 does. The leak table and the model have no term for it.
     - major
     - The term is real but not the largest one. With 3 dB and 25 degrees of input imbalance the limiter-squarer block bench gives 41.4 dBc at the squarer output at 21 GHz (balanced, 94 dBc). The model must take a common-mode term from a limiter deck with unbalanced inputs.
     - Not built yet in the model, listed in signoff/pending. hd1_mismatch holds the whole circuit, term included.
