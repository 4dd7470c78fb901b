Design failures
===============

Each failure met while Cedrim was designed, with its cause and fix. Figures are from schematic simulations at the corner named.

Reference
---------

First core bias
   PTAT drops above the 8-unit core device left its Vce between 0.67 and 1.59 V over the corners. The cascode gates now sit one Vbe below the mirror gate, and the collector drop is 0.27 V, which gives 0.90 to 1.40 V.

Start-up stall at fast_cold
   With a 10 us ramp, a start-up that sensed the core's Vbe settled with the core at about 10 nA a branch and then failed with "timestep too small". The start-up now senses a 1/200 copy of a core branch through a 1:32 NMOS mirror and lets go only above a few uA.

Start-up pull point
   The level-shift diode blocks a pull on the mirror gate, so the start-up pulls the cascode gates through 10 kohm.

Balun
-----

First cut at 50 ohm
   A 50 ohm termination gave 160 to 175 mV and 25 to 38 degrees of phase error, because the follower passes at most 0.95 of its input. The termination is now 72 ohm of rppd, with a 6 pF return, a 38 fF lead across the CE degeneration and a 550 pH coil. rsil was dropped there because its spread took the return loss under 10 dB at slow_hot.

Second harmonic of the lead capacitor
   75 fF across the CE degeneration raised the differential h2 to -46.8 dBc. It is 38 fF now, with the CE at 4.2 mA.

Headroom over the corners
   PTAT drops in the bias chain moved the cascode base by 0.45 V, so the CE reached 1.66 to 1.87 V at fast_cold and the follower tail fell to 0.36 V at slow_hot. The chain top is one Vbe below vcc and the CE has a bypassed 0.2 V drop under its emitter.

Limiter input current at 2f
   Each limiter pair device draws a 2f common-mode current through its base-emitter capacitance, because the pair's emitters follow the larger base. Loaded by the limiter, the balun's CE output and its follower were 50 to 80 ohm apart from 26 to 42 GHz, so that current became -20.2 dBc of differential 2f at the limiter's bases at fast_cold 13 GHz (balun block bench). The limiter kept it as duty-cycle error and the squarer turned it into f and 3f, so hd1 was 29.6 dBc and hd3 19.8 dBc in the tran run there. An emitter follower of the CC follower's size and current now follows the CE stage. The two outputs are within 7 ohm of each other, the 2f at the bases is -41.8 dBc, and the tran run gives 63.0 dBc of hd1 and 52.9 dBc of hd3 at fast_cold 13 GHz.

Peaking coil without the limiter's capacitance
   Once the follower took the limiter off the CE node, the 550 pH coil gave 7.2 dB of imbalance at slow_hot 21 GHz (AC), and the CE side led by 28 degrees at fast_cold 13 GHz, because the coil's zero and the 38 fF lead across the degeneration were no longer offset by the limiter's capacitance. The coil is 250 pH and the lead capacitor is gone.

rsil load over temperature
   With an rsil load over rppd degeneration, the CE gain rose about 2.5 dB from slow_cold to slow_hot and gave 4.8 dB of imbalance at slow_hot 13 GHz (AC). Degeneration in rsil made the gain track, but the output pole still moved with the load, and the CE side's phase at 21 GHz spread by 48 degrees over the corners. Load and degeneration are both rppd now, and the balun's phase error stays within 14.5 degrees at every corner and tone of the tran run.

Drive into the limiter
   The limiter's 489 fF coupling against its 140 fF base passed 78% of the drive, and the two Nx=2 followers lost a further 25% into the limiter at slow_hot 21 GHz, where the base resistance mattered more than the current (30% more current gave 2%, Nx=4 at the same current 11%). The followers are Nx=4, the coupling is 1.3 pF (90%) with 700 ohm of base bias, the termination is 68 ohm and the CE load 93 ohm. The least drive at the bases is 202.3 mV, at slow_hot 21 GHz, and the return loss there is 12.3 dB.

Follower tail at a crossed corner
   With 150 ohm of PTAT drop in its collector, the CE-side follower's tail reached 1.587 V at the slow-HBT, low-resistance, cold, high-supply crossed corner. 170 ohm gives 1.53 V there, and leaves 0.78 V at slow_hot and 0.46 V at the fast-HBT, high-resistance, hot, low-supply crossed corner.

Balun 2f at 21 GHz (open)
   The differential 2f at the limiter's bases was -31.6 to -33.6 dBc at 21 GHz, and -34.7 dBc into a linear stand-in of the limiter at slow_hot, so most of it was the balun's own distortion. More follower current (4.3 and 5.3 mA) and 0.9 dB less imbalance moved it by 1 dB or less, and Nx=2 followers gave up to 3 dB at a cost of 0.8 dB of drive. The CC tail's collector capacitance sits on its output, while the CE side's tail hides behind its collector drop. 40 fF of cap_cmim on the CE follower's output stands in for it and brings the 2f at 21 GHz to -35.1 to -40.6 dBc, which raised hd1 at tt 21 GHz from 39.3 to 51.0 dBc. The leak budget's -50 dBc is not met at any tone.

Limiter and squarer
-------------------

Master and helper over 1.6 V
   The limiter's master sat at 1.62 V because the helper puts the pin two Vbe up, and the helper hung from vcc at 2.4 V. The master has 0.5 V of rppd in its collector, the helper a diode and 1.5 kohm, and the cascode bias sink became a vcc divider.

Squarer output common mode
   The squarer's 2f common mode was only 8.7 dB below its differential output, because the limiter's large tail put 50 mV of 2f common mode on its output. Both tails were cut to about a fifth of their capacitance with high-density devices, and the squarer load became a centre-tapped coil.

Low squarer gain
   The squarer gave 71 mV of 2f. Its lower-pair degeneration went from 0.2 to 0.14 V and the coil's differential inductance was raised.

Weak LO port
   The quad's 50 fF input halved the CR network, which left about 200 mV on the LO port. The limiter swing was raised to about 720 mV with a 20 ohm load and a 700 pH coil.

rsil load against temperature
   A 55 ohm rsil load in the limiter took its cascodes out of their Vce range at slow_hot, because the swing grows 1.88 times from -20 to 85 C. The load is 20 ohm and the coil sets the band impedance.

Quad bias return
   The quad base divider returned to gnd let the lower pair reach 1.64 V at fast_cold. It returns to the lower pair's tail node, so the quad base follows the PTAT stack.

Limiter tail with unbalanced drive
   The limiter tail fell to 0.39 V at slow_hot with an unbalanced input. The pair's emitter level was raised by 0.04 V.

Buffer
------

Low gain
   The first cut, with 24 ohm of degeneration and a 30 ohm load, gave about 215 mV. The pair is Nx=6 with 2 ohm between separate tails, on a 20 ohm load.

Master and pair headroom
   The mirror master sat at two Vbe, 1.61 V at tt, and is now under a 2 kohm drop. The helper's current ran through the cascode base resistor and left the pair at 0.65 V at slow_hot, so the helper is fed from vcc through its own Vbe.

Negative common-mode input resistance
   For common mode each pair device is a follower on its tail's capacitance, which gave a common-mode mu of -1.08 from 60 to 200 GHz. 15 ohm in each base and 20 ohm in each tail collector keep it positive, at a cost of 0.6 dB at 42 GHz.

Differential mu near 80 GHz
   The output looked like a lossless capacitor while gain was still high, and mu fell to 0.98. 5 ohm in series with each cascode collector and 600 ohm across each coil fix it.

Bias loop ringing
   The bias loop overshot by 47 percent at fast_cold. 150 fF on the bias pin brings it to 11 percent.

Whole circuit
-------------

Unloaded load copy
   The copy of the limiter that loads the output had no load of its own, so its cascodes exceeded 1.6 V in every step of the run. It now drives its own squarer, as the next doubler's limiter does.

Buffer common mode with two coils
   With a separate coil on each buffer load the common-mode load was larger than the differential one, which is shunted by the 100 ohm load. Output common mode was 18.1 dB below each side's signal and the phase error 13.3 degrees at tt 21 GHz. A centre-tapped coil (162 pH a half, k = 0.6) gives 28.0 dB and 3.8 degrees there.

Testbenches
-----------

Trigonometry in degrees
   ``set units=degrees`` made ``cos`` and ``sin`` take degrees in two block benches and broke their DFTs. It was removed.

DFT end samples
   A window holding both end samples leaked the output's DC level into the tone and showed up to 0.2 dB of imbalance that was not there. The mean is now removed first.

Common-mode mu overwritten
   In the stability bench a later ``let`` overwrote the common-mode S12 and S22 with the differential ones, which made common-mode mu about 4 percent too good. Each run keeps its own names, and a cross-coupled test network was used to show it.

Second transient in one deck
   In the balun block bench a second transient failed its first time step at fast_cold with "Timestep too small" in the reference. Each tone now starts from ``reset``.

Window start
   ngspice saves its first point a little after the start time of ``tran``, so the FFT window of the last nanosecond was not covered and the post script refused the run. The tran bench keeps data from 3.99 ns.

Limiter layout
--------------

Substrate ties of the dummies
   The first drawing failed DRC. The dummies' ptap1 ties sat 0.19 um from the transistors' pSD (pSD.b asks 0.31 um) and the load dummies' ties 0.3 um from the rsil EXTBlock (EXTB.c), and the inner metals of the via stacks were under the 0.144 um2 minimum area. The ties moved 4.8 um above the rows and 1.2 um beside the rsil bodies, and every inner metal of a stack got a 0.4 um pad.

Wiring capacitance of the pair
   The first extraction put 43.7 fF on each pair base (6 fF in the schematic's estimate), 14.9 fF of it between the two bases, whose tracks ran 0.5 um apart over the whole row. The row tracks are 0.3 um wide on a 2.6 um pitch now, which gives 34.9 fF a base and 4.2 fF between them. The extracted limiter still swings 738 mV at tt and 17 GHz against 759 mV on the schematic, because its input falls from 213 to 201 mV.

Track pitch against the cascode bias bus
   Widening the track pitch put the upper row's far collector track on the cascode bias bus, and LVS found cp, cn and vcas merged. The cascode row's height now follows the track pitch.

Squarer load of the limiter bench
   A stand-in with 50 fF of cap_cmim for the quad's bases matched the squarer's small-signal input admittance within 3%, yet the limiter swung 790 mV into it at tt and 17 GHz against 762 mV into the real squarer, because the switching quad loads its port less than its small-signal capacitance says. 35 fF (4.8 um square) matches the real squarer within 2% at tt, slow_cold and fast_cold.

Squarer layout
--------------

Figures in this section are from the extracted squarer in its own testbench at tt and 17 GHz, unless a note names another run.

Capacitor straps and plate spacing
   The first drawing failed DRC and LVS. The Metal5 and TopMetal1 straps of the edge capacitors started 1 um outside their plates instead of inside, so lop and the ground of xcbp and xcbn were left open, and the stacked edge capacitors stood 1.5 um apart, which put their TopMetal1 plates 1.58 um apart (TM1.b asks 1.64 um). The straps now start inside the plates and the capacitors stand 2 um apart.

Load taps over the rsil body
   The vias that take the load's pins down to the collector tracks landed on the rsil body beside the pins, so outp and outn reached the load alone (M1.d, and LVS found the collectors on their own nets). They now sit 0.75 um beyond the body's ends on an extension of each pin.

Trunk ends
   The RF trunk stopped at the lower-pair tracks and left the via of the lowest network capacitor alone on Metal4 (M4.d). Each trunk now runs between the lowest and highest of its attachments.

Load dummies tied through the substrate
   Each pin of the two dummy load resistors had its own ptap, so LVS found them joined only through the substrate. The pins are now joined by a Metal1 bar on the side away from the load.

Quad emitter capacitance
   The first extraction put 26.6 fF on qep and on qen, about 8 fF of it the PCells' own metal. The quad now sits 9.5 um over the lower pair instead of 12 um, and the emitter tracks are 0.3 um wide on Metal4, which gives 22.1 fF. Removing the extracted capacitance of qep and qen from the squarer testbench raised the output common mode rejection from 26.8 to 29.5 dB.

Fundamental leak from the trunks
   With the LO trunk next to the collector trunk on each side, lop coupled 4.5 fF to outp and 0.08 fF to outn, and the squarer testbench gave only 32 dBc of fundamental at its output (tt, 17 GHz). A ground trunk between the two left 0.94 fF, and two more quiet trunks 0.77 fF. The rest came from the crossed collector and LO track pairs, which both put the p net on the near track left of the axis, so each output lay nearer the LO net of its own side. A grounded Metal3 shield between each quad row's collector stubs and its tracks brings the coupling to 0.27 fF against 0.08 fF and the fundamental to 61.6 dBc.

RF port loaded by its wiring
   The extracted rfp and rfn carried 28.2 and 28.0 fF, and the RF port fell from 345 mV on the schematic to 271 mV, with the 2f output at 188 mV against 235 mV. The lower-pair bases now run on straight tracks (the mirror exchanges rfp and rfn, so they need no crossing) and the LO trunk no longer lies next to the RF trunk, which gives 25.4 fF, 282 mV and 195 mV. The rest of the loss stays, because the divider's lower capacitor was sized for the schematic alone.

Emitter nets without names
   The extraction names the lower pair's emitter nets emitter, emitter_ and so on, because their matching is symmetric, and the tran testbench probes xsq.elp1 and xsq.eln1. Each lower-pair and tail emitter now carries its schematic name as a Metal1 text with no pin.
