* Cedrim input balun

.subckt cedrim_bal vcc gnd rfin outp outn loadn ibias

* Input coupling and termination
* 4 pF: 3 ohm in series with the input at 13 GHz
xcin rfin input cap_cmim w=52u l=52u
* 68 ohm, not 50: the follower gets about 1.2 dB more drive, and the return loss stays above 12 dB.
* It is rppd, because rsil's spread would take the return loss under 10 dB at slow_hot.
xrterm input bias gnd rppd w=8u l=1.82u
* 6 pF: the termination's return adds little reactance at 13 GHz
xcbias bias gnd cap_cmim w=63u l=63u
* 500 ohm keeps the master off the RF return
xrbias ibias bias gnd rppd w=2u l=3.6u

* Master
* 200 uA in Nx=1 behind 3.2 kohm, which puts the CE base near 1.4 V
xqmaster ibias ibias emaster gnd npn13G2 Nx=1
xrmaster emaster gnd gnd rppd w=2u l=24.4u

* CE stage, inverting side
* Nx=2 at 4.2 mA, 2.1 mA per emitter, near peak fT
xqce collector_ce input emitter_ce gnd npn13G2 Nx=2
* 64 ohm, with the device's own 14 ohm gm RE is 13 for low h2
xrce emitter_ce emitter_dc gnd rppd w=8u l=1.7u
* 48 ohm and 4 pF: 0.2 V of DC drop, bypassed, keeps the CE and cascode under 1.6 V at fast_cold
xrce_dc emitter_dc gnd gnd rppd w=8u l=1.2u
xcce_dc emitter_dc gnd cap_cmim w=52u l=52u
* the CE's size, 2.1 mA per emitter
xqcascode collector_cascode base_cascode collector_ce gnd npn13G2 Nx=2
* 93 ohm, rppd like the degeneration, so that the gain and the output pole hold over temperature
* where rsil would move them 34% from -20 to 85 C. 5 um wide for the 1.2 mA/um rppd limit.
xrload collector_cascode loadn gnd rppd w=5u l=1.52u

* Follower after the CE stage
* Both outputs are followers of the same size and current, so that the limiter's 2f input current,
* which is common mode, sees equal impedances on the two sides and stays common mode.
* Nx=4 at 3.3 mA, the CC follower's size and current
xqfollower collector_follower collector_cascode outn gnd npn13G2 Nx=4
* 60 ohm, 0.2 V, keeps Vce under 1.6 V at slow_hot, where the CE side swings most
xrfollower vcc collector_follower gnd rppd w=6u l=1.11u
* 1 pF holds the collector still at RF
xcfollower collector_follower gnd cap_cmim w=26u l=26u
* 170 ohm, 0.56 V of PTAT drop at 27 C. The emitter sits near 2.3 V at fast_cold, so a tail
* without it would pass 1.6 V there. It also hides the tail's collector capacitance.
xrdrop_follower outn drop_follower gnd rppd w=6u l=3.66u
* Nx=2 at 3.3 mA, a copy of the CC follower's tail
xqtail_follower drop_follower base_tail emitter_follower gnd npn13G2 Nx=2
* 144 ohm, 0.47 V of degeneration
xrtail_follower emitter_follower gnd gnd rppd w=6u l=3.05u
* 40 fF stands in for the CC tail's collector capacitance on outp, which the drop above hides
* on this side. With it the balun's own 2f at 21 GHz falls about 4 dB at the limiter's bases.
xcmatch outn gnd cap_cmim w=5.2u l=5.2u

* CC stage, non-inverting side
* 0.5 pF into 2 kohm, 1 ns
xccc input couple_cc cap_cmim w=18u l=18u
* 87 ohm brings the follower's output impedance within 7 ohm of the CE side's from 26 to 42 GHz
xrcc_base couple_cc base_cc gnd rppd w=2u l=0.4u
* 2 kohm base feed, 25 mV drop at the follower's base current
xrbcc bias_cc base_cc gnd rppd w=2u l=15u
* Nx=4 at 3.3 mA. At Nx=2 its base resistance cost 1 dB into the limiter at slow_hot 21 GHz.
xqcc collector_cc base_cc outp gnd npn13G2 Nx=4
* A diode, not a resistor, drops the collector. The emitter sits a Vbe and a PTAT drop below the chain top, so
* with a Vbe above the collector the Vce stays near 1.1 V at every supply and temperature, where 260 ohm of PTAT
* drop spread it from 0.76 V (fast_hot) to 1.42 V (slow_cold). Nx=2 at 3.3 mA.
xqccdrop vcc vcc collector_cc gnd npn13G2 Nx=2
* 1 pF holds the collector still at RF
xccc_bypass collector_cc gnd cap_cmim w=26u l=26u

* Follower tails
* 1 kohm and 0.5 pF filter the base of both tails
xrbtail ibias base_tail gnd rppd w=2u l=7.5u
xcbtail base_tail gnd cap_cmim w=18u l=18u
* Nx=2 at 3.3 mA
xqtail outp base_tail emitter_tail gnd npn13G2 Nx=2
* 144 ohm, 0.47 V of degeneration
xrtail emitter_tail gnd gnd rppd w=6u l=3.05u

* Cascode and follower base bias
* The cascode base sits one Vbe below vcc, not a PTAT drop, because the CE-cascode stack has
* little to spare at fast_cold and slow_hot and a PTAT drop moves 0.45 V across the corners.
* Nx=10 at 140 uA, 0.74 V. The low density lifts the cascode base 20 mV, which takes the cascode from 1.54
* to 1.52 V at slow_cold while the CE reaches 1.46 V at fast_hot.
xqchain_top vcc vcc base_cascode gnd npn13G2 Nx=10
* 1 pF
xcbcascode base_cascode gnd cap_cmim w=26u l=26u
* 2.1 kohm, 0.3 V from the cascode base to the follower's base bias
xrchain_mid base_cascode bias_cc gnd rppd w=2u l=16u
* 0.5 pF
xcbcc bias_cc gnd cap_cmim w=18u l=18u
* one Vbe here holds the sink's Vce between 0.5 and 1.2 V over the corners
xqchain bias_cc bias_cc chain gnd npn13G2 Nx=1
* 1 kohm base feed
xrbsink ibias base_sink gnd rppd w=2u l=7.5u
* Nx=1 at 140 uA behind 4.2 kohm
xqsink chain base_sink emitter_sink gnd npn13G2 Nx=1
xrsink emitter_sink gnd gnd rppd w=2u l=32u

* Wire loads
cw_outp outp gnd 10f
cw_outn outn gnd 10f
cw_cascode collector_cascode gnd 5f
cw_input input gnd 5f

.ends cedrim_bal
