* Cedrim output buffer

.subckt cedrim_buf vcc gnd inp inn outp outn loadp loadn ibias

* Couple and bias the inputs
* 900 fF, 5 ohm at 34 GHz and 1 ns with the bias resistor
xcouplep inp basep cap_cmim w=24.5u l=24.5u
xcouplen inn basen cap_cmim w=24.5u l=24.5u
* 1.1 kohm, far above the squarer's 45 ohm a side
xrbiasp pairbias basep gnd rppd w=1u l=3.96u
xrbiasn pairbias basen gnd rppd w=1u l=3.96u

* Steer the signal current
* 16 ohm in each base keeps the common-mode input resistance positive.
* The pair is an emitter follower on its tail's capacitance for common mode, so
* without it the input resistance turns negative from 60 to 200 GHz. The Nx=6 pair needs more
* than 10 ohm, which left common-mode mu at -2.7 at fast_cold.
xrstopp basep basestopp gnd rsil w=3u l=5.57u
xrstopn basen basestopn gnd rsil w=3u l=5.57u
* Nx=6 at 10 mA, 1.7 mA an emitter. It has 2 dB less current gain than Nx=9 at 26 to 34 GHz,
* which keeps the compression under 1 dB and lowers the output peak at 30 to 38 GHz.
xqpairp collectorp basestopp emitterp gnd npn13G2 Nx=6
xqpairn collectorn basestopn emittern gnd npn13G2 Nx=6
* 0.8 ohm joins the emitters for the differential signal, while the two tails stay apart for common mode.
* 20 um wide for the signal current, which reaches the tail current.
xrdegen emitterp emittern gnd rsil w=20u l=1u

* Cascode and load
* Nx=6, 1.75 mA an emitter, near peak fT
xqcascodep cascodep cascodebase collectorp gnd npn13G2 Nx=6
xqcascoden cascoden cascodebase collectorn gnd npn13G2 Nx=6
* 5 ohm hides the cascode's collector capacitance, which keeps mu above 1 near 100 GHz.
* 9 um wide for 12 mA at slow_hot.
xroutp cascodep outp gnd rsil w=9u l=5u
xroutn cascoden outn gnd rsil w=9u l=5u
* 3 ohm in series with the coil. The coil alone makes the output look lossless below 10 GHz,
* where mu falls to 1.04. A larger rsil load here formed a pole with the next limiter's input
* and cost 3 dB at 42 GHz.
xrloadp outp loadp gnd rppd w=50u l=0.3u
xrloadn outn loadn gnd rppd w=50u l=0.3u
* 210 ohm across each coil flattens the output peak at 30 to 38 GHz
xrdampp loadp vcc gnd rppd w=2u l=1.35u
xrdampn loadn vcc gnd rppd w=2u l=1.35u

* Sink the tail current
* 16 ohm hides the tail's collector capacitance from the pair's emitter, 0.19 V at 11.6 mA.
* With 13 ohm here and 15 ohm in the bases, common-mode mu fell to 1.13 at fast_cold.
xrtailcollectorp emitterp tailcollectorp gnd rppd w=12.5u l=0.5u
xrtailcollectorn emittern tailcollectorn gnd rppd w=12.5u l=0.5u
* 10 mA a side at tt, Nx=6 for 1.7 mA an emitter
xqtailp tailcollectorp tailbase tailp gnd npn13G2 Nx=6
xqtailn tailcollectorn tailbase tailn gnd npn13G2 Nx=6
* 5.1 ohm of rsil and 4.7 ohm of rppd in series, 0.1 V. The rsil half rises with temperature, so
* both fast corners get 11.7 mA and both slow corners 8.9 mA, where a PTAT tail would grow 41 %
* from -20 to 85 C. 15 um of rsil for 12 mA.
xrtailp tailp tailmidp gnd rsil w=15u l=9.65u
xrtailn tailn tailmidn gnd rsil w=15u l=9.65u
xrtailppdp tailmidp gnd gnd rppd w=43u l=0.5u
xrtailppdn tailmidn gnd gnd rppd w=43u l=0.5u

* Mirror the bias input
* Nx=1 at 200 uA, about a ninth of the tails' density
xqmaster mastercollector tailbase master gnd npn13G2 Nx=1
* 477 ohm carries the 200 uA input and the Vbe current below, 0.2 V at tt
xrmaster master gnd gnd rppd w=2u l=3.4u
* 3.7 kohm across the master's Vbe, 220 uA at tt, which falls with temperature against the input's PTAT rise
xrctat tailbase master gnd rppd w=1u l=14u
* 2 kohm, a 0.4 V drop that keeps the master under 1.6 V at fast_cold
xrmastercollector ibias mastercollector gnd rppd w=1u l=7.4u
* Nx=1, it carries the bleed, the base currents and the master's Vbe current, 330 to 430 uA
xqhelper helper ibias tailbase gnd npn13G2 Nx=1
* 150 fF makes the input the loop's dominant pole, which cuts the step overshoot at fast_cold from 47 to 11 %
xcinput ibias gnd cap_cmim w=10u l=10u
* Feed the helper from vcc through a Vbe and 1 kohm, so its current, which moves
* with the level diode's, stays out of the cascode base drop. 2 kohm left it 0.26 V at slow_cold
* once it carried the master's Vbe current.
xqfeed vcc vcc feed gnd npn13G2 Nx=1
xrfeed feed helper gnd rppd w=1u l=3.6u
* 4 kohm bleeds 250 uA, so the helper stays on while the level diode returns its current here
xrbleed tailbase gnd gnd rppd w=1u l=15u
* 600 fF holds the tail bases for common mode
xctail tailbase gnd cap_cmim w=20u l=20u

* Set the pair bases one Vbe above the tail bases
* 8 kohm, about 190 uA, of which the pair bases take up to 135 uA at slow_hot.
* Less resistance turns the helper off at fast_cold.
xrpairbias vcc pairbias gnd rppd w=1u l=30.5u
* 700 ohm lifts the pair bases by 50 to 130 mV, most at the fast corners, so the tails rather than
* the pair take the high supply
xrlevel pairbias levelanode gnd rppd w=1u l=2.42u
* Nx=1 at 70 to 190 uA
xqlevel levelanode levelanode tailbase gnd npn13G2 Nx=1
* 600 fF holds the pair bases for common mode
xcpairbias pairbias gnd cap_cmim w=20u l=20u

* Hang the cascode base from vcc
* 1.26 kohm, a 0.37 V drop at 290 uA, mostly the sink's PTAT current. The cascodes' widest swing,
* 0.73 to 1.56 V at fast_hot 17 and 21 GHz, sits in the middle of the 0.7 to 1.6 V window.
xrcascode vcc cascodebase gnd rppd w=2u l=9.5u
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
