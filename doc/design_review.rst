Design review
=============

The plan of Cedrim was reviewed before design by reviewers who had no part in it. They worked cases by hand from the kit's model cards and ran no circuit simulation (R1 to R8). A second review of the plan followed, and its cases S1 and S2 were run as noted. The first whole circuit was then read device by device and run again (C1 to C7, from Design review of the Cedrim plan, Review of the first circuit), and the changed plan that answers C1 to C7 was reviewed by one fresh reviewer who got only the specification and that plan (N1 to N5). Each finding is listed with its failing case, severity, fix and the test or run that covers it. Figures are from the whole signoff run of bash .ci/run on a clean clone of commit c39e035 (2026-12-21), with the limiter and the squarer drawn and extracted, unless a line names another run. The block testbenches, make mismatch, make sweep and make crossed have not been run on the shipped cells, so no figures of theirs are given. I1 was found in the documents after the circuit had changed.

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
     - The quad takes a CR high-pass and the lower pair an RC low-pass and a cap_cmim divider, both corners at 19 GHz since C4. The limiter-squarer block bench (signoff sim sweeps/drawn.toml limsq --at fin=13e9,21e9) prints the phase between the ports.
     - p2f_typical and p2f at every corner and tone, met: -0.04 dBm worst at tt (13 GHz) and -5.98 dBm worst over the corners (slow_hot, 21 GHz).
   * - R2
     - Bias levels were PTAT drops in rsil, so the lower pair saturated at slow_hot and the quad reached 1.6 V at fast_cold.
     - blocker
     - Quad and cascode bases hang from vcc, the lower pair's emitter level comes from a replica fed from vcc, degenerations are PTAT drops in rppd, the squarer's DC drop is rppd into its decoupled centre tap, and the balun's devices sit under a cascode or a collector drop.
     - tran_soa_warnings (0 in every run) and the own Vce rows of every RF group and tail (C5), met at every corner and tone.
   * - R3
     - The leak budget took 2.6 mV of Vbe offset per unit of area error. The kit's area draw also scales re and the knee current.
     - blocker
     - Matched devices are separate instances (16 a side in the limiter, 8 in the lower pair, 4 a quad device), and the drawn cells keep one instance a device. The offset deck, benches/offset.sp, run by ``cd benches && SPICE_USERINIT_DIR=../sim ngspice -b offset.sp``, gives 31, 35, 43 and 58 mV per unit of area at 0.1, 0.25, 0.5 and 1 mA per unit (mean magnitude of eight draws).
     - hd1_mismatch, 16 fixed seeds at tt on the extracted core: worst 35.8 dBc at 21 GHz (sample 4), 41.3 dBc at 17 GHz and 42.4 dBc at 13 GHz. In the model bench the lower pair's offset is the largest random term at 21 GHz (42.5 dBc at one sigma).
   * - R4
     - Quad emitters carry 2f in common mode, which reaches the output through the buffer's common-mode gain.
     - major
     - Small high-density tails in the limiter and squarer, a centre-tapped coil whose ends reach the squarer's collectors (C1), and a buffer with separate tails on a centre-tapped coil, whose common-mode load is l(1-k).
     - output_cm_2f, met: 44.2 dB worst (slow_cold, 21 GHz). amplitude_imbalance (0.11 dB worst) and phase_error (0.32 deg worst) are met.
   * - R5
     - The balun's CE output pole with the limiter's input capacitance gave 3 to 4.3 dB of imbalance at 21 GHz.
     - major
     - An emitter follower after the CE stage takes the limiter off the CE node (C2). The CE load is 93 ohm of rppd with a 250 pH coil at the top level, and the 38 fF lead across the degeneration is gone.
     - balun_imbalance, met: 2.88 dB worst (fast_hot, 21 GHz).
   * - R6
     - CI time was twice the budget.
     - major
     - The crossed-quad fault is held by p2f_typical alone (5 runs at tt), the startup bench sets its own step, the tran bench settles 3 ns at a 0.5 ps step and solves with KLU, and the next doubler's limiter is loaded by a passive stand-in of the squarer's input instead of a second extracted squarer.
     - ``bash .ci/run`` in a fresh clone took 2336 s of wall time on 8 cores, over the 30 minutes that CI aims at. The README gives its split.
   * - R7
     - A 20 mA floor passes a half-started reference, and power-up stress would count as SOA warnings.
     - minor
     - The startup bench prints the current against a forced-start run, the start-up branch share and the peak Vce of the ramp, and counts SOA warnings from 1 us after the ramp.
     - Own rows startup_current_ratio, startup_branch_share and startup_soa_warnings at every corner and both ramps: supply current within 0.001% of the forced start, start-up branch at most 0.54% of the core, no SOA warning.
   * - R8
     - A 300 fF coupling capacitor against a 15 fF base put 475 mV on the RF port.
     - minor
     - The RF port level is set by the RC network and a cap_cmim divider, whose lower capacitor is sized with the drawn wiring on rfp and rfn.
     - The limiter-squarer block bench with the drawn cells prints the RF port. No row holds it, and its 250 to 350 mV is listed in signoff/pending.
   * - S1
     - The model bench makes one transistor run at one tone, so an output pole misplaced by the model passes at 17 GHz while it is 2.5 dB off at 21 GHz.
     - major
     - The model bench must compare with transistor runs at 13, 15, 17, 19 and 21 GHz at typical and report the largest difference.
     - The model bench takes every parameter from block testbenches at each of the five tones, runs the tran circuit at the same five tones and prints the largest difference as p2f_err_db, held at 1.5 dB by model_agreement (0.064 dB). make sweep compares nine points from -13 to -7 dBm at 13, 17 and 21 GHz.
   * - S2
     - Balun imbalance puts common mode at f on the limiter's tail, which turns into differential 2f and leaks as h2 does. The leak table and the model have no term for it.
     - major
     - The term is real but not the largest one. With 3 dB and 25 degrees of input imbalance the limiter-squarer block bench gave 41.4 dBc at the squarer output at 21 GHz (balanced, 94 dBc), in the first circuit. The model must take a common-mode term from a limiter deck with unbalanced inputs.
     - The model takes the limiter's tail admittance at each tone from a limiter testbench run balanced and again with 47 mV of common mode at f on its bases (benches/model/limiter_cm.sp). Alone, the balun's common mode leaves the fundamental 53.8 dBc below 2f at tt 21 GHz, where one sigma of the lower pair's offset gives 42.5 dBc (model bench at tt). hd1 and hd1_mismatch hold the whole circuit, term included.
   * - C1
     - Squarer output common mode: the centre-tapped coil sat behind the 60 ohm rsil loads, so common mode saw the same 62 ohm as differential mode; output_cm_2f was 20.1 dB and phase_error 11.3 deg at slow_hot 21 GHz.
     - major
     - The coil's ends reach the collectors, 143 ohm of rsil sits across the outputs, and the DC drop is 12.5 ohm of rppd from vcc to the centre tap, decoupled by 3 pF of cap_cmim.
     - output_cm_2f (44.2 dB worst, slow_cold, 21 GHz) and phase_error (0.32 deg worst) at every corner and tone, on the extracted squarer.
   * - C2
     - Balun output impedances: the CE output (about 180 ohm at 26 GHz) against the follower (15 ohm) turned the limiter's 2f input current into -21 dBc of differential 2f, which set hd1 (29.6 dBc) and hd3 (19.8 dBc) at fast_cold 13 GHz, and 32 to 45 deg of balun phase error at 21 GHz.
     - major
     - An Nx=4 emitter follower after the CE stage, with 170 ohm of PTAT drop in its tail's collector; CE load 93 ohm of rppd and a 250 pH coil; 1.3 pF limiter coupling.
     - hd1 (52.5 dBc worst, fast_cold, 21 GHz) and hd3 (37.0 dBc worst, slow_cold, 13 GHz); balun_imbalance (2.88 dB worst) and balun_phase_error (16.5 deg worst, slow_hot, 21 GHz); the balun block bench (signoff sim sweeps/drawn.toml bal) prints the differential 2f at the limiter input, and the leak budget's -50 dBc is listed in signoff/pending.
   * - C3
     - Mismatch: the worst of 16 samples (26.9 dBc) was mostly the systematic leak, and the limiter, driven with 168 mV, dominated the random part.
     - major
     - C2 removes the systematic term, and the 1.3 pF coupling and the Nx=4 followers raise the drive on the limiter's bases. Its 205 mV budget is listed in signoff/pending.
     - hd1_mismatch, 16 seeds at tt on the extracted core: worst 35.8 dBc at 21 GHz (sample 4), 41.3 dBc at 17 GHz and 42.4 dBc at 13 GHz.
   * - C4
     - p2f at the slow corners: -11.6 dBm at slow_hot 21 GHz, where the CR and RC corners fell to about 13.7 GHz and the buffer's gain to 3.1 dB.
     - major
     - CR and RC corners at 19 GHz; the squarer's divider sized for its drawn wiring; a 100 pH squarer coil; 242 ohm of lower-pair degeneration; a buffer with an Nx=6 pair and 210 ohm of damping across each coil half.
     - p2f at every corner and tone on the extracted core: -5.98 dBm worst (slow_hot, 21 GHz), 5.65 dBm best (fast_cold, 19 GHz), a spread of 11.6 dB.
   * - C5
     - Only the squarer's Vce had a row; the limiter cascode peaked 26 mV under vce_max at a crossed corner and the limiter tail dipped to 0.467 V at slow_hot.
     - minor
     - Own rows for the least Vce of the balun, limiter, quad, lower pair and buffer (0.7 V) and of the tails (0.4 V), and the most Vce of the balun, its tail, the limiter, quad and lower pair (1.6 V). The limiter's cascode base hangs 1.48 kohm below vcc over a sink.
     - The Vce rows at every corner and tone: limiter 0.731 to 1.576 V, limiter tail at least 0.595 V, buffer at least 0.743 V. ``make crossed`` runs the crossed corners outside CI.
   * - C6
     - The follower added for C2 took its input near vcc, so a tail built like the CC follower's sat at 1.78 V at fast_cold, and with the limiter off the CE node the 550 pH coil gave 7.1 dB of imbalance at slow_hot.
     - major
     - 170 ohm of PTAT drop in the follower tail's collector; the CE load and coil retuned (93 ohm, 250 pH).
     - balun_vce_max (1.545 V worst, slow_cold, 21 GHz), balun_tail_vce_max (1.428 V worst) and balun_tail_vce_min (0.699 V worst); tran_soa_warnings; balun_imbalance.
   * - C7
     - With the coil straight on the collectors, the quad reached 1.570 V and the lower pair 1.553 V at fast_cold.
     - major
     - The DC drop stays, as 12.5 ohm of rppd to the decoupled centre tap (C1), and the quad base comes from a divider over three diodes.
     - quad_vce_max (1.371 V worst) and lower_pair_vce_max (1.395 V worst) at every corner and tone, and tran_soa_warnings.
   * - N1
     - The written plan of the changed circuit gave the lower pair's replica feed as 12 kohm; the cell has about 3.2 kohm of rppd (l = 12 um), 450 uA, so the lower pair's emitter level is not the one that plan worked.
     - minor
     - The cell is right and the plan's figure was wrong; the lower pair's level comes from a vcc-fed replica, not the Bias section's PTAT drop, so the pin current reaches the master whole.
     - lower_pair_vce_min (0.868 V worst) and lower_pair_vce_max, quad_vce_min and quad_vce_max at every corner and tone.
   * - N2
     - The squarer's master and helper could leave their Vce range at the cold corners.
     - minor
     - 2 kohm in the master's collector, and a diode and 2.3 kohm above the helper with a 19 kohm bleeder to ground.
     - tran_soa_warnings (every device, every run) and startup_soa_warnings at every corner and ramp.
   * - N3
     - The LO port can't reach the plan's 300 mV at 13 GHz while the RF port stays under 350 mV, because both networks share one corner.
     - major
     - The corners sit at 19 GHz for the 21 GHz end and the limiter's swing is raised. The 300 mV is listed in signoff/pending.
     - The limiter-squarer block bench prints the LO and RF ports. limiter_swing in the limiter's own configuration holds the drawn limiter's swing at 609 mV or more (610.2 mV at slow_cold). hd1_mismatch.
   * - N4
     - The scaled buffer compresses more than the plan's 1 dB at the fast corners.
     - minor
     - The pair is Nx=6 with 0.8 ohm between its emitters and 210 ohm of damping across each coil half. The 1 dB is listed in signoff/pending until the buffer block bench runs on the shipped cells.
     - The buffer block bench prints its compression at each corner; p2f and hd3 hold the circuit.
   * - N5
     - The reviewer's buffer deck, with an assumed bias, showed a common-mode mu below 1.
     - minor
     - The stability bench runs the real buffer with its real bias and prints differential and common-mode mu.
     - buffer stability row, least mu 1.119 (fast_cold) over the corners, common mode included.
   * - I1
     - The datasheet, README, Crossed corners and signoff/pending gave figures of an earlier circuit after every block but the coils had changed.
     - major
     - Every figure comes from the whole CI run of c39e035 or is withdrawn.
     - No test. make datasheet regenerates the table and plots from the run that it names.
