* Cedrim input balun

.subckt cedrim_bal vcc gnd rfin outp outn loadn ibias

* Input coupling and termination
* 4 pF: 3 ohm in series with the input at 13 GHz
xcin rfin input cap_cmim w=52u l=52u
* 72 ohm, not 50: the follower sees 115 mV instead of 97 mV at -10 dBm, for 6 dB less return loss.
* It is rppd, because rsil's spread would take the return loss under 10 dB at slow_hot.
xrterm input bias gnd rppd w=8u l=1.95u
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
* 38 fF across RE, a zero near 65 GHz. Its lead keeps the CE side within 25 degrees of the
* follower at 21 GHz, and it costs 1.5 to 6 dB of h2.
xcce emitter_ce gnd cap_cmim w=5u l=5u
* the CE's size, 2.1 mA per emitter
xqcascode outn base_cascode collector_ce gnd npn13G2 Nx=2
* 102 ohm, 3 um wide for the 2 mA/um rsil limit
xrload outn loadn gnd rsil w=3u l=42.6u

* CC stage, non-inverting side
* 0.5 pF into 2 kohm, 1 ns
xccc input couple_cc cap_cmim w=18u l=18u
* 87 ohm adds follower lag to match the CE side
xrcc_base couple_cc base_cc gnd rppd w=2u l=0.4u
* 2 kohm base feed, 25 mV drop at the follower's base current
xrbcc bias_cc base_cc gnd rppd w=2u l=15u
* Nx=2 at 3.3 mA
xqcc collector_cc base_cc outp gnd npn13G2 Nx=2
* 260 ohm collector drop keeps Vce under 1.6 V at fast_cold, 4 um wide for the 1.2 mA/um rppd limit
xrcc vcc collector_cc gnd rppd w=4u l=3.7u
* 1 pF holds the collector still at RF
xccc_bypass collector_cc gnd cap_cmim w=26u l=26u

* Follower tail
* 1 kohm and 0.5 pF filter the tail's base
xrbtail ibias base_tail gnd rppd w=2u l=7.5u
xcbtail base_tail gnd cap_cmim w=18u l=18u
* Nx=2 at 3.3 mA
xqtail outp base_tail emitter_tail gnd npn13G2 Nx=2
* 144 ohm, 0.47 V of degeneration
xrtail emitter_tail gnd gnd rppd w=6u l=3.05u

* Cascode and follower base bias
* The cascode base sits one Vbe below vcc, not a PTAT drop, because the CE-cascode stack has
* little to spare at fast_cold and slow_hot and a PTAT drop moves 0.45 V across the corners.
* Nx=4 at 140 uA, 0.76 V
xqchain_top vcc vcc base_cascode gnd npn13G2 Nx=4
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
cw_input input gnd 5f

.ends cedrim_bal
