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

One core unit against eight
   One npn13G2 instance carries the whole area draw of its side, so the reference's output current spread 8.8% (sigma over mean) over 16 fixed seeds at tt, and every tail with it. Four separate units against 32 give 3.5% (reference testbench, ``signoff sim signoff/cedrim.toml ref --corner tt --samples 16``, 2026-12-20). At the lower densities the delta-Vbe fell and the output dropped from 200.2 to 186.6 uA with the old 302 ohm, so the PTAT resistor is now 4.07 um long (281 ohm), which gives 200.2 uA.

Start-up stall with the split core
   With 36 core units the ramped start-up run at fast_hot (1 ns ramp) stopped on "timestep too small" in the level-shift device at 38 ns, while the core came up. The same run with a 0.5 ns step limit, instead of 2 ns, finishes and starts the reference, so the startup testbench now limits the step to 0.5 ns after a short ramp.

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

CC follower at the hot, high-supply corner
   With 260 ohm of PTAT drop in its collector, the CC follower's Vce ran from 0.76 V at fast_hot to 1.42 V at slow_cold, because its emitter sits a fixed drop below vcc. A diode in place of the resistor holds it between 0.91 and 1.16 V at fast_hot, slow_cold and fast_cold (survey, 13 GHz).

Balun cascode at slow_cold (open)
   The balun's cascode peaks at 1.539 V at slow_cold 13 GHz, over the 1.5 V aim. Its Vce is two Vbe less the load's PTAT drop, so the slow HBT at -20 C gives the most, while the CE under it peaks at 1.43 V at fast_hot. Attempt 1: the chain-top diode at Nx=10 in place of Nx=4 lifts the cascode base by 20 mV and gives 1.518 V, with the CE at 1.46 V at fast_hot (kept). A pure PTAT drop in place of the diode was worked by hand and would take the CE to about 1.67 V at fast_cold.

Balun 2f at 21 GHz (open)
   The differential 2f at the limiter's bases was -31.6 to -33.6 dBc at 21 GHz, and -34.7 dBc into a linear stand-in of the limiter at slow_hot, so most of it was the balun's own distortion. More follower current (4.3 and 5.3 mA) and 0.9 dB less imbalance moved it by 1 dB or less, and Nx=2 followers gave up to 3 dB at a cost of 0.8 dB of drive. The CC tail's collector capacitance sits on its output, while the CE side's tail hides behind its collector drop. 40 fF of cap_cmim on the CE follower's output stands in for it and brings the 2f at 21 GHz to -35.1 to -40.6 dBc, which raised hd1 at tt 21 GHz from 39.3 to 51.0 dBc. The leak budget's -50 dBc is not met at any tone.

Limiter and squarer
-------------------

Master and helper over 1.6 V
   The limiter's master sat at 1.62 V because the helper puts the pin two Vbe up, and the helper hung from vcc at 2.4 V. The master has 0.5 V of rppd in its collector, the helper a diode and 1.5 kohm, and the cascode bias sink became a vcc divider.

Squarer output common mode
   The squarer's 2f common mode was only 8.7 dB below its differential output, because the limiter's large tail put 50 mV of 2f common mode on its output. Both tails were cut to about a fifth of their capacitance with high-density devices, and the squarer load became a centre-tapped coil. That coil sat behind the rsil loads, where coupling can't lower the common-mode load below the differential one, so it did not fix the squarer's own common mode; see "Squarer coil behind its loads" below.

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

Squarer coil behind its loads
   The centre-tapped coil sat behind the 60 ohm rsil loads, so 2f common mode saw the same 62 ohm as the differential signal. Output common mode was 20.1 dB below each side's signal and the phase error 11.3 degrees at slow_hot 21 GHz, and p2f was -11.6 dBm there. The coil's ends now reach the collectors, 143 ohm of rsil sits across the outputs, and the DC drop is 12.5 ohm of rppd from vcc to the centre tap, decoupled by 3 pF.

Lower pair squeezed at slow_cold
   The squarer's helper puts its lower-pair emitters one Vbe above ground, which is highest when cold. With the quad base at 0.80 of vcc the lower pair fell to 0.59 V at slow_cold 13 GHz. The quad base is at 0.88 of vcc.

Larger LO coupling capacitor
   152 fF and 42 ohm in the CR network, in place of 120 fF and 51 ohm, loaded the limiter so much that the LO port fell at every tone (314 against 355 mV at slow_hot 21 GHz, 238 against 245 mV at slow_cold 13 GHz). The CR network keeps 120 fF.

Squarer tail short of its mirror ratio
   Four Nx=2 tail devices with 33 ohm under them and 0.12 V on the master gave 7 mA, not 10 mA, because the tail runs at six times the master's density. The tail now has 22 ohm and the master 0.13 V, which gives 9.2 mA at tt.

Base current of the lower pair
   With the helper feeding the tail bases, the lower pair still took its base current from the pin, 15 % of it at slow_hot once the tail carried 9.2 mA. The lower pair's bases now hang from a replica fed from vcc, as in the limiter, and the master gets the pin current to within 0.2 %.

Replica droop
   A 240 uA replica dropped 80 mV under the lower pair's base current and left the squarer tail 0.32 V at slow_hot. It runs at 450 uA.

Limiter cascode near 1.6 V
   With the squarer's new load the limiter cascode reached 1.556 V at fast_cold 13 GHz in the block bench. The cascode bias divider moved from 0.87 to 0.88 of vcc, which gives 1.50 V there and 0.72 V at slow_hot 13 GHz.

Start-up stop with the squarer's helper
   With the old 97 fF still on the squarer's bias pin, the 1 ns supply ramp at slow_hot stopped with "timestep too small" in the reference's level-shift device, at 21 ns in the forced run and 56 ns in the ramped run. Removing that capacitor, or small changes elsewhere (2.2 pF on the centre tap, 3.4 kohm in the replica feed), let a 100 ns run through, so the stop is numerical rather than a stuck start. The capacitor is gone, because the helper loop needs no second pole on the pin, and every corner now starts with both ramps.

Limiter swing at slow_cold after the port corners moved
   With the squarer's port corners at 19 GHz the CR network passes 0.457 of the limiter's swing at slow_cold 13 GHz, not 0.487, so 250 mV on the LO port needs 562 mV in the limiter's own testbench. The drawn limiter gave 550.6 mV there (561.4 mV on the schematic). Its tail degeneration went from 68 to 64 ohm, 4% more tail current, which gives 575.2 mV drawn and raises the limiter's supply current from 6.4 to 6.7 mA.

Limiter cascode at a hot fast corner (open)
   At fast_hbt_wcs_hot (3.135 V, 85 C, fast HBT, high-value passives) the limiter cascode fell to 0.677 V at 17 GHz, because the hot, fast HBT has the smallest Vbe and the cascode base sits at a fixed share of vcc. After the limiter's tail went up 4% and its cascode bias down from 0.884 to 0.875 of vcc, it is 0.663 V there (make crossed, drawn cells). A lower base would pass 1.6 V at fast_cold 13 GHz, where the cascode now peaks at 1.573 V; the cascode's own swing of about 0.55 V leaves no room for both.

LO port at slow_cold 13 GHz (open)
   The limiter gives the least swing at slow_cold, because its tail follows the reference, which is PTAT and inversely proportional to rppd. With the port corners at 19 GHz the LO port got 246 mV at 13 GHz on the schematic; with the drawn cells and the limiter's tail 4% up it gets 255.8 mV, which keeps the 250 mV aim but not the 300 mV of Cedrim architecture, Budgets.

Squarer helper at the hot, high-supply corner
   The squarer's bias helper hung from vcc through a diode and 1.5 kohm and sat at 1.654 V at fast_hot from the operating point on, with 1000 SOA warnings in every tran run there. A 19 kohm bleeder from its collector to ground draws a current that grows with the supply and the temperature, and 2.3 kohm in place of 1.5 kohm turns it into a drop, so the helper runs at 0.84 to 1.28 V at the five corners (survey, 13 and 21 GHz). A second diode was worked by hand first and dropped, because its Vbe grows when cold and the helper would have saturated at slow_cold.

Lower pair and quad at fast_hot
   With the quad base at 0.88 of vcc, the lower pair reached 1.514 V and the quad fell to 0.750 V at fast_hot 13 GHz. The quad base now comes from a divider over three diodes, about 0.56 of vcc plus 1.3 Vbe, which lowers the quad's emitters by 0.09 V at fast_hot and raises them by 0.12 V at slow_cold: 1.424 and 0.843 V there. Two diodes moved the emitters by only 0.066 V at fast_hot and 0.02 V at slow_cold (operating point). A base resistor on the lower pair's replica, tried for the squarer tail at slow_hot, moved it from 0.518 to 0.532 V and was dropped. The drawing refused the diode stack between the divider and the replica at every band shift from 3 to 16 um, so the stack stands at the band's right end.

Slow end of the output after the limiter and buffer changed
   With the flattened limiter and the new buffer together, p2f fell to -8.96 dBm at slow_hot 21 GHz, under the -8 dBm of p2f, because both blocks now take less current when hot. Attempts, each on the whole circuit at slow_hot 21 GHz: a 75 pH buffer coil gave -8.80 dBm, an Nx=7 buffer pair -8.95 dBm, 330 ohm of buffer coil damping -8.50 dBm. Less lower-pair degeneration lifts the slow corners most, because the fast corners' larger RF port already compresses the lower pair: 345, 294, 268 and 242 ohm gave -7.90, -7.08, -6.54 and -5.98 dBm there, with fast_cold 17 GHz at 5.04, 5.45, 5.53 and 5.60 dBm. The lower pair's resistors are 242 ohm.

Third harmonic at 13 GHz
   hd3 at 13 GHz fell from 22.3 to 17.9 dBc at tt and from 19.8 to 15.9 dBc at fast_cold. Its source is still the balun's 2f at the limiter input. Three changes can raise its weight, and their shares were not measured apart: the higher port corners weaken the LO port at 13 GHz, the new output network gives 39 GHz 2.7 dB more gain than 26 GHz at fast_cold (AC), and the buffer compresses 26 GHz by up to 1.6 dB at the typical and fast corners. In the limiter-squarer bench, which drives the limiter with a clean sine, 3f stays more than 95 dB below 2f.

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

Output pole with the next limiter
   The next limiter's input is about 6 ohm and 112 fF a side. Behind 20 ohm of rsil in series with the coil, the buffer's gain fell from 8.0 to 5.2 dB between 34 and 42 GHz at tt, and to 2.4 dB at slow_hot. The coil now sits on the outputs through 3 ohm of rppd, and its 80 pH halves tune the output near 36 GHz.

Output mu at low frequency
   With the coil straight on the outputs the output port looked lossless below 10 GHz and mu fell to 1.04. 3 ohm of rppd in series with each coil half gives 1.11 at fast_cold and costs 1.4 dB at 42 GHz. 5.4 ohm gave 1.16 and cost 2.3 dB.

Helper off at fast_cold
   Scaling the buffer by 1.5 raised the pair's base current, and a 5.2 kohm pair-bias feed was tried for it. The level diode then returned more current than the bleed takes, the helper turned off and the first time point failed at fast_cold. The feed stays at 8 kohm.

Helper near saturation at slow_hot
   At 1.5 times the base current the helper carried 290 uA through its 3 kohm feed and kept 0.37 V at slow_hot. The feed is 2 kohm.

Resistor current density
   The 5 ohm collector resistors carried 10.5 mA in 6 um of rsil and the card warned of its current density limit. They are 9 um wide, and the emitter link 20 um.

Compression at the fast corners
   The scaled buffer compressed 0.9 to 1.9 dB at 26 and 34 GHz for a squarer output of 155 to 216 mV (buffer bench, typ_hbt_wcs and slow_hbt_bcs_cold). Its pair is Nx=6 now (2 dB less current gain at 26 to 34 GHz than Nx=9), with 0.8 ohm between the emitters and 210 ohm of damping across each coil half against the output's peak at 30 to 38 GHz, so the buffer bench gives at most 0.75 dB at the locked corners (fast_hot 26 GHz).

Buffer cascodes under mismatch
   Read from the run logs of the hd1_mismatch samples of the CI run of commit edc64f4: the npn13G2 card printed SOA warnings for the buffer's cascodes in five of the 48 samples at tt, most in sample 7 at 17 GHz (581 warnings, 1.623 V). The cascode's collector follows the output through 5 ohm, and the output reached +8.02 dBm at fast_hot 17 GHz, where the cascodes peaked at 1.781 V.

Buffer output level and cascodes at fast_hot
   The buffer's tail was a PTAT mirror, 14.3 mA a side at fast_hot. Its degeneration is now 5.1 ohm of rsil over 4.7 ohm of rppd, whose rsil half grows with temperature, and 3.7 kohm across the master's Vbe adds a falling term, so both fast corners get 11.7 mA and both slow corners 8.9 mA. A 700 ohm resistor under the level diode lifts the pair bases at the fast corners, so that the tails rather than the pair take the high supply. The cascodes now stay within 0.73 to 1.56 V over the corners and tones, without mismatch. The output level follows the tail current only weakly: 17% more tail moved the transimpedance by 0.3 to 0.4 dB, because the pair's ohmic emitter resistance (3.2 ohm at Nx=9 against 2.5 ohm intrinsic) and the buffer's own HBT corner (about 2 dB at 42 GHz) set its gain. Attempts that were dropped, each in a whole tran run or an AC deck: the Vbe term with the Nx=9 pair (a tail ratio of 1.0 to 1.06 from cold to hot, 0.3 dB of transimpedance), an Nx=6 pair with a 2 kohm helper feed (the helper at 0.26 V at slow_cold and 571 warnings at fast_cold 19 GHz), a capacitive split of the output onto each cascode base (3.4 dB less at 42 GHz), 54 fF more at each base (2.8 dB less at 42 GHz at slow_cold), Nx=4, 5, 7 and 8 pairs (42 GHz down 1.9 and 1.0 dB, or the fast end up 0.6 and 1.0 dB), an emitter snubber (common-mode gain 15 dB higher), and 40 to 60 pH coils (2.4 to 5 dB less at 26 GHz at slow_cold).

Common-mode stability with the smaller pair
   The Nx=6 pair took the common-mode mu to -2.7 at fast_cold 126 GHz with 10 ohm in each base. 16 ohm of rsil in each base and 16 ohm of rppd in each tail collector give a common-mode mu of at least 1.195 (fast_hot) and a differential one of at least 1.119 (fast_cold).

Whole circuit
-------------

Unloaded load copy
   The copy of the limiter that loads the output had no load of its own, so its cascodes exceeded 1.6 V in every step of the run. It now drives its own squarer, as the next doubler's limiter does.

Buffer common mode with two coils
   With a separate coil on each buffer load the common-mode load was larger than the differential one, which is shunted by the 100 ohm load. Output common mode was 18.1 dB below each side's signal and the phase error 13.3 degrees at tt 21 GHz. A centre-tapped coil (162 pH a half, k = 0.6) gives 28.0 dB and 3.8 degrees there.

Limiter cascode after the tail was raised
   With 4% more limiter tail (see "Limiter swing at slow_cold after the port corners moved"), the limiter cascode fell to 0.687 V at slow_hot 13 GHz in the whole run on the extracted core, under its 0.7 V row. The cascode bias divider moved from 0.884 to 0.875 of vcc (28 mV at 3.3 V), which gives 0.716 V there and 1.573 V at fast_cold 13 GHz.

2f output at 42 GHz on the extracted core
   On the extracted core the whole run gave -7.26 dBm at slow_cold 21 GHz and -6.47 dBm at slow_hot 21 GHz, met but with an 11 dB spread over corners and tones, because the drawn collectors' capacitance pulls the squarer's tank below the band's top. 100 pH coil halves in place of 130 pH raised slow_cold 21 GHz to -6.41 dBm and lowered slow_cold 13 GHz from -2.55 to -3.96 dBm, and hd3 there fell from 41.2 to 38.7 dBc.

Run time of the extracted tran bench
   With both drawn cells extracted, and a second extracted squarer as the load of the next limiter, one tran run took 272 s of CPU time at slow_hot 21 GHz, and the whole signoff run would have passed 30 minutes. The next limiter's squarer became a stand-in of kit passives (132 s, and the output changed by 0.01 dB), and the tran bench uses the KLU solver (about 60 s). The whole run of cedrim.toml fell from 25.2 to 14.2 minutes on 8 cores, with every figure the same within 0.001 dB.

Testbenches
-----------

Drawings that raced
   The kit's PCell library writes its preprocessed modules to a fixed name in the system's temporary folder and deletes them after loading. Two drawings at once, as signoff runs them when it builds one planted fault while it runs another's command, then failed with FileNotFoundError for bondpad_code_pre.py: 1 in 20 pairs of the old script here. Each drawing now gives the library a temporary folder of its own, and a test draws eight pairs at once into separate folders.

Block testbenches at 3.3 V
   The error model's runner put the corner's ``.param vdd`` ahead of each testbench's own default of 3.3 V, which overrode it. Every block testbench of the model bench and of ``make sweep`` ran at 3.3 V at every corner, and the Vce survey read the squarer's helper at 1.49 V at fast_hot instead of 1.654 V. The corner's parameters now come after the testbench's. The model at tt was not affected.

Warnings silenced at the cap
   ngspice stops printing warnings once an analysis reaches maxwarns. At fast_hot the 1 ns start-up run printed its 1000 warnings in the first microsecond, so the count after it read 0, and every tran run there read exactly 1000. A count at the cap now fails the post script, and the tran and startup testbenches allow 100000.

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

Buffer stand-in in the limiter-squarer bench
   40 fF stand-ins for the buffer missed most of its input capacitance, which is about 110 fF a side and sets the squarer's tank. The bench now loads the squarer with the real buffer and the buffer with 6 ohm and 112 fF a side, the next limiter's input at tt, in place of 60 fF.

Block benches behind the circuit
   Run for the crossed corners, the balun bench stopped on the squarer's old port list, and the buffer bench still had the buffer's old 50 pH coil and an unloaded copy of the next limiter, whose cascodes printed Vce_max warnings at every step. The stability bench and the squarer's own bench also still had old buffer coils (50 and 162 pH). The balun bench loads the limiter with the stand-in of the squarer's input, the buffer and stability benches have the 80 pH coil of the circuit, the buffer bench the same stand-in behind its next limiter, and the squarer's bench the 80 pH coil. With it the buffer's least mu is 1.069 at fast_cold, against 1.077 with 50 pH. The runs made with the old benches were not used.

Reference spread missing from the performance table
   signoff writes a statistic row's place as "tt, sigma/mean of 16 samples", and the datasheet script took "tt," for the corner, so reference_current_spread had no cell at any corner. The corner is now read without the comma, and a test holds it.

Error model
-----------

Mismatch testbench without draws
   Run by the model bench, the unit-device mismatch testbench stopped on its own check because every seed gave the same area. The corner's model header carries ``.option seed=1``, which ngspice applies again at each ``reset``, so ``setseed`` was undone. The model's runner drops the seed from the header of that testbench alone, and the testbench still stops when the area spread falls under 0.01.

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

Drop resistor's supply on a ground pin
   Drawn to the schematic with the lower-pair replica, the squarer's bias band grew, and the Metal2 riser that takes vcc from the band to the drop resistor landed on the ground pin of the master's degeneration resistor: LVS found vcc and gnd shorted. A capacitor tab also sat 0.3 um from a ground trunk (M4.b). The band checks its pins and tabs against every line that rises into it, and it sits 3 um right of the axis, the first place found where none lands.

Tail resistor under the kit's shortest rppd
   The squarer's tail degeneration was 8 um by 0.4 um of rppd, and the PCell draws no rppd shorter than 0.5 um, so LVS found L=0.5. It is 10 um by 0.5 um, 20.0 ohm against 21.7 ohm (tt operating point).

RF port lost to the drawn wiring
   Extracted, the squarer gave 3.2 dB less 2f than its schematic at slow_hot 21 GHz in its own testbench (169 against 243 mV at the buffer), the RF port fell from 264 to 214 mV, and the whole circuit gave -9.19 dBm there against -3.33 dBm on the schematic. The 25 fF of wiring on rfp and rfn sits in parallel with the divider's lower capacitor, which cut the divider's ratio and moved the RC corner down. That capacitor went from 48 to 22 fF, which gives 277 mV on the RF port and 219 mV at the buffer there. A 115 pH squarer coil in place of 130 pH gave 0.4 dB more at 21 GHz and 0.6 dB less at 13 GHz, so the coil stays.

Emitter nets without names
   The extraction names the lower pair's emitter nets emitter, emitter_ and so on, because their matching is symmetric, and the tran testbench probes xsq.elp1 and xsq.eln1. Each lower-pair and tail emitter now carries its schematic name as a Metal1 text with no pin.
