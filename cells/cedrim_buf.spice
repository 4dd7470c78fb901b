* Cedrim output buffer

.subckt cedrim_buf vcc gnd inp inn outp outn loadp loadn ibias

* Couple and bias the inputs
* 600 fF, 8 ohm at 34 GHz and 0.66 ns with the bias resistor
xcouplep inp basep cap_cmim w=20u l=20u
xcouplen inn basen cap_cmim w=20u l=20u
* 1.1 kohm, far above the 60 ohm source
xrbiasp pairbias basep gnd rppd w=1u l=3.96u
xrbiasn pairbias basen gnd rppd w=1u l=3.96u

* Steer the signal current
* 15 ohm in each base keeps the common-mode input resistance positive.
* The pair is an emitter follower on its tail's capacitance for common mode, so
* without it the input resistance turns negative from 60 to 200 GHz.
xrstopp basep basestopp gnd rsil w=2u l=3u
xrstopn basen basestopn gnd rsil w=2u l=3u
* Nx=6, 1.2 mA an emitter, near 310 GHz fT
xqpairp collectorp basestopp emitterp gnd npn13G2 Nx=6
xqpairn collectorn basestopn emittern gnd npn13G2 Nx=6
* 2 ohm joins the emitters for the differential signal, while the two tails stay apart for common mode
xrdegen emitterp emittern gnd rsil w=10u l=1.7u

* Cascode and load
* Nx=4, 1.75 mA an emitter, near peak fT
xqcascodep cascodep cascodebase collectorp gnd npn13G2 Nx=4
xqcascoden cascoden cascodebase collectorn gnd npn13G2 Nx=4
* 5 ohm hides the cascode's collector capacitance, which keeps mu above 1 near 100 GHz
xroutp cascodep outp gnd rsil w=6u l=3u
xroutn cascoden outn gnd rsil w=6u l=3u
* 20 ohm in series with the coil, 6 um wide for 8.5 mA at slow_hot
xrloadp outp loadp gnd rsil w=6u l=15.9u
xrloadn outn loadn gnd rsil w=6u l=15.9u
* 600 ohm across each coil lowers its Q above the band
xrdampp loadp vcc gnd rppd w=2u l=4.35u
xrdampn loadn vcc gnd rppd w=2u l=4.35u

* Sink the tail current
* 20 ohm hides the tail's collector capacitance from the pair's emitter, a 0.14 V PTAT drop
xrtailcollectorp emitterp tailcollectorp gnd rppd w=10u l=0.5u
xrtailcollectorn emittern tailcollectorn gnd rppd w=10u l=0.5u
* 7 mA a side at 27 C, Nx=4 for 1.75 mA an emitter
xqtailp tailcollectorp tailbase tailp gnd npn13G2 Nx=4
xqtailn tailcollectorn tailbase tailn gnd npn13G2 Nx=4
* 14 ohm, a 0.1 V PTAT drop
xrtailp tailp gnd gnd rppd w=20u l=0.8u
xrtailn tailn gnd gnd rppd w=20u l=0.8u

* Mirror the bias input
* Nx=1 at 200 uA, about a ninth of the tails' density
xqmaster mastercollector tailbase master gnd npn13G2 Nx=1
* 1 kohm, 0.2 V at 200 uA, sets the 35:1 ratio against the tails' 0.1 V and their higher Vbe
xrmaster master gnd gnd rppd w=2u l=7.54u
* 2 kohm, a 0.4 V drop that keeps the master under 1.6 V at fast_cold
xrmastercollector ibias mastercollector gnd rppd w=1u l=7.4u
* Nx=1, it carries only the bleed and the base currents, 70 to 250 uA
xqhelper helper ibias tailbase gnd npn13G2 Nx=1
* 150 fF makes the input the loop's dominant pole, which cuts the step overshoot at fast_cold from 47 to 11 %
xcinput ibias gnd cap_cmim w=10u l=10u
* Feed the helper from vcc through a Vbe and 3 kohm, so its current, which moves
* with the level diode's, stays out of the cascode base drop
xqfeed vcc vcc feed gnd npn13G2 Nx=1
xrfeed feed helper gnd rppd w=1u l=11.3u
* 4 kohm bleeds 250 uA, so the helper stays on while the level diode returns its current here
xrbleed tailbase gnd gnd rppd w=1u l=15u
* 600 fF holds the tail bases for common mode
xctail tailbase gnd cap_cmim w=20u l=20u

* Set the pair bases one Vbe above the tail bases
* 8 kohm, about 190 uA, of which the pair bases take up to 90 uA at slow_hot
xrpairbias vcc pairbias gnd rppd w=1u l=30.5u
* Nx=1 at 80 to 220 uA
xqlevel pairbias pairbias tailbase gnd npn13G2 Nx=1
* 600 fF holds the pair bases for common mode
xcpairbias pairbias gnd cap_cmim w=20u l=20u

* Hang the cascode base from vcc
* 1 kohm, a 0.28 V drop at 280 uA, mostly the sink's PTAT current
xrcascode vcc cascodebase gnd rppd w=2u l=7.3u
* 1.36 pF, the AC ground of both cascode bases
xccascode cascodebase gnd cap_cmim w=30u l=30u
* Two Nx=1 diodes drop two Vbe, which keeps the sink under 1.6 V
xqdrop1 cascodebase cascodebase drop gnd npn13G2 Nx=1
xqdrop2 drop drop sink gnd npn13G2 Nx=1
* Nx=1 at 250 uA, close to the master's density
xqsink sink tailbase sinkemitter gnd npn13G2 Nx=1
* 760 ohm, 250 uA from the mirror
xrsink sinkemitter gnd gnd rppd w=2u l=5.6u

* Wire loads
cw_outp outp gnd 10f
cw_outn outn gnd 10f
cw_loadp loadp gnd 8f
cw_loadn loadn gnd 8f
cw_inp inp gnd 5f
cw_inn inn gnd 5f

.ends cedrim_buf
