* Limiting differential cascode

.subckt cedrim_lim vcc gnd inp inn outp outn loadp loadn ibias

* Input coupling and bias
* 1.3 pF against about 140 fF at each base, so the base keeps 90% of the drive
xcinp inp bp cap_cmim w=29.5u l=29.5u
xcinn inn bn cap_cmim w=29.5u l=29.5u
* 700 ohm, 1 ns with the coupling and base capacitance
xrbp pbias bp gnd rppd w=2u l=5.1u
xrbn pbias bn gnd rppd w=2u l=5.1u

* Pair bias replica
* Two diodes over 328 ohm put the pair emitters near one Vbe, 0.74 to 0.88 V over the corners, and
* hardly follow vcc. A replica on a resistor from vcc followed a third of vcc, so the copy of the limiter
* that the doubler's output overdrives lost its pair's Vce at fast_hot 21 GHz.
* The replica is fed from the cascode base through xrcp, not from the pin, so the pair's base current
* does not rob the master.
xqrep pbias pbias erep gnd npn13G2 Nx=1
xqrep2 erep erep rep2 gnd npn13G2 Nx=1
xrrep rep2 gnd gnd rppd w=1u l=1u
* 152 fF
xcpb pbias gnd cap_cmim w=10u l=10u

* Pair
* 16 units a side, 0.24 mA each, for 0.9 mV of Vbe offset sigma a side
xqp1 cp bp e gnd npn13G2 Nx=1
xqp2 cp bp e gnd npn13G2 Nx=1
xqp3 cp bp e gnd npn13G2 Nx=1
xqp4 cp bp e gnd npn13G2 Nx=1
xqp5 cp bp e gnd npn13G2 Nx=1
xqp6 cp bp e gnd npn13G2 Nx=1
xqp7 cp bp e gnd npn13G2 Nx=1
xqp8 cp bp e gnd npn13G2 Nx=1
xqp9 cp bp e gnd npn13G2 Nx=1
xqp10 cp bp e gnd npn13G2 Nx=1
xqp11 cp bp e gnd npn13G2 Nx=1
xqp12 cp bp e gnd npn13G2 Nx=1
xqp13 cp bp e gnd npn13G2 Nx=1
xqp14 cp bp e gnd npn13G2 Nx=1
xqp15 cp bp e gnd npn13G2 Nx=1
xqp16 cp bp e gnd npn13G2 Nx=1
xqn1 cn bn e gnd npn13G2 Nx=1
xqn2 cn bn e gnd npn13G2 Nx=1
xqn3 cn bn e gnd npn13G2 Nx=1
xqn4 cn bn e gnd npn13G2 Nx=1
xqn5 cn bn e gnd npn13G2 Nx=1
xqn6 cn bn e gnd npn13G2 Nx=1
xqn7 cn bn e gnd npn13G2 Nx=1
xqn8 cn bn e gnd npn13G2 Nx=1
xqn9 cn bn e gnd npn13G2 Nx=1
xqn10 cn bn e gnd npn13G2 Nx=1
xqn11 cn bn e gnd npn13G2 Nx=1
xqn12 cn bn e gnd npn13G2 Nx=1
xqn13 cn bn e gnd npn13G2 Nx=1
xqn14 cn bn e gnd npn13G2 Nx=1
xqn15 cn bn e gnd npn13G2 Nx=1
xqn16 cn bn e gnd npn13G2 Nx=1
* row ends
xqpd1 gnd gnd gnd gnd npn13G2 Nx=1
xqpd2 gnd gnd gnd gnd npn13G2 Nx=1

* Cascodes
* 4 emitters a side, up to 2.2 mA each at fast_hot when the side takes the whole tail. Against 8 emitters
* they put less capacitance on the outputs, which raised the 21 GHz swing by 5%, and their emitters
* follow the switching, which narrowed their Vce swing by 3%.
xqcp1 outp vcas cp gnd npn13G2 Nx=1
xqcp2 outp vcas cp gnd npn13G2 Nx=1
xqcp3 outp vcas cp gnd npn13G2 Nx=1
xqcp4 outp vcas cp gnd npn13G2 Nx=1
xqcn1 outn vcas cn gnd npn13G2 Nx=1
xqcn2 outn vcas cn gnd npn13G2 Nx=1
xqcn3 outn vcas cn gnd npn13G2 Nx=1
xqcn4 outn vcas cn gnd npn13G2 Nx=1

* Loads
* Only about 20 ohm, because the 700 pH coil and the squarer's input set the band impedance.
* 17.7 ohm of rppd equals the former 20 ohm of rsil at slow_cold. rsil grew 33% from -20 to 85 C and cut
* the hot swing, which the tail had to make up with current.
* 12 um wide for the 6 mA that a side carries at fast_hot
xrlp outp loadp gnd rppd w=12u l=0.55u
xrln outn loadn gnd rppd w=12u l=0.55u

* Cascode bias
* The base hangs 0.40 to 0.50 V below vcc, so the cascode's Vce no longer follows vcc. The drop carries
* the replica's feed, the sink's current, which rises with temperature as the cascode's Vbe falls, and
* the cascodes' base current. It holds the cascode's DC Vce at 1.22 to 1.24 V at every corner, which
* centres the window of its swing near 1.15 V.
* 1.48 kohm
xrct vcc vcas gnd rppd w=1u l=5.45u
* 8.7 kohm, 110 to 180 uA into the replica, so the drop also grows a little with vcc
xrcp vcas pbias gnd rppd w=1u l=33.3u
* a diode and 5.1 kohm hold the sink's Vce at 0.8 to 1.3 V
xqcd vcas vcas sinkd gnd npn13G2 Nx=1
xrcd sinkd sinkc gnd rppd w=1u l=19.5u
* one unit on the tail bus, 130 to 190 uA into 1.22 kohm
xqcs sinkc bus sinke gnd npn13G2 Nx=1
xrcs sinke gnd gnd rppd w=1u l=4.45u
* 387 fF, 0.56 ns with the drop resistor
xccas vcas gnd cap_cmim w=16u l=16u

* Master and helper
* The helper puts the pin two Vbe up, so 0.5 V in the master's collector holds its Vce under 1.6 V.
xrmc ibias mc gnd rppd w=1u l=9.5u
* one unit at 200 uA
xqm mc bus em gnd npn13G2 Nx=1
* 411 ohm carries the pin current and the master's Vbe over 3.4 kohm, about 240 uA at 27 C. The tail
* follows the pin's PTAT current only in part, and rises 1.10 times from -20 to 85 C instead of 1.44
* times. A flatter tail would cut the swing at slow_hot 21 GHz further, which sets p2f and hd1 there.
xrm em gnd gnd rppd w=2u l=2.9u
xrvbe bus em gnd rppd w=1u l=13u
* The helper feeds the tail bases from vcc. A diode and 2 kohm hold its Vce at 0.7 to 1.3 V, and the
* master's Vbe over xrvbe keeps it conducting, so the bus needs no pull-down.
xqhd vcc vcc hd gnd npn13G2 Nx=1
xrhc hd hc gnd rppd w=1u l=7.5u
xqh hc ibias bus gnd npn13G2 Nx=1
xcbus bus gnd cap_cmim w=18u l=18u
* 152 fF makes the pin the loop's dominant pole, which cuts the tail's overshoot on a pin step at fast_hot
* from 41 to 11 %
xcpin ibias gnd cap_cmim w=10u l=10u

* Tail
* 8 emitters at 0.9 mA each, five times the master's density, to keep the tail capacitance small
xqt1 e bus et1 gnd npn13G2 Nx=2
xqt2 e bus et2 gnd npn13G2 Nx=2
xqt3 e bus et3 gnd npn13G2 Nx=2
xqt4 e bus et4 gnd npn13G2 Nx=2
* 64 ohm, 0.12 V of degeneration
xrt1 et1 gnd gnd rppd w=6u l=1.2u
xrt2 et2 gnd gnd rppd w=6u l=1.2u
xrt3 et3 gnd gnd rppd w=6u l=1.2u
xrt4 et4 gnd gnd rppd w=6u l=1.2u
* row ends
xqtd1 gnd gnd gnd gnd npn13G2 Nx=2
xqtd2 gnd gnd gnd gnd npn13G2 Nx=2

.ends cedrim_lim
