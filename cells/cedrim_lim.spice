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
* The replica is fed from vcc, not from the pin, so the pair's base current does not rob the master.
* 150 uA at the pair's unit density puts the pair emitters at 0.82 V, 0.65 to 0.91 V over the corners
xrsup vcc pbias gnd rppd w=1u l=43.3u
xqrep pbias pbias erep gnd npn13G2 Nx=1
xrrep erep gnd gnd rppd w=1u l=23.4u
* 152 fF, 0.56 ns with the replica's 3.7 kohm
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
* 8 emitters a side, 1 mA each when the side takes the whole tail
xqcp1 outp vcas cp gnd npn13G2 Nx=2
xqcp2 outp vcas cp gnd npn13G2 Nx=2
xqcp3 outp vcas cp gnd npn13G2 Nx=2
xqcp4 outp vcas cp gnd npn13G2 Nx=2
xqcn1 outn vcas cn gnd npn13G2 Nx=2
xqcn2 outn vcas cn gnd npn13G2 Nx=2
xqcn3 outn vcas cn gnd npn13G2 Nx=2
xqcn4 outn vcas cn gnd npn13G2 Nx=2

* Loads
* Only 20 ohm, because the 700 pH coil and the squarer's input set the band impedance.
* A larger rsil load grows the swing 1.9 times from -20 to 85 C and the cascode leaves its Vce range.
xrlp outp loadp gnd rsil w=3u l=7.3u
xrln outn loadn gnd rsil w=3u l=7.3u

* Cascode bias
* divider at 0.875 vcc, 310 uA, holds the cascode between 0.72 and 1.58 V of Vce over the corners, with the pair under 1.4 V
xrct vcc vcas gnd rppd w=1u l=5.0u
xrcb vcas gnd gnd rppd w=1u l=36.8u
* 387 fF, 0.47 ns with the divider
xccas vcas gnd cap_cmim w=16u l=16u

* Master and helper
* The helper puts the pin two Vbe up, so 0.5 V in the master's collector holds its Vce under 1.6 V.
xrmc ibias mc gnd rppd w=1u l=9.5u
* one unit at 200 uA, 0.2 V of degeneration
xqm mc bus em gnd npn13G2 Nx=1
xrm em gnd gnd rppd w=2u l=7.4u
* the helper feeds the tail bases from vcc, and a diode and 1.5 kohm hold its Vce at 1.0 to 1.5 V
xqhd vcc vcc hd gnd npn13G2 Nx=1
xrhc hd hc gnd rppd w=1u l=5.6u
xqh hc ibias bus gnd npn13G2 Nx=1
* 110 uA of pull-down keeps the helper conducting
xrpd bus gnd gnd rppd w=1u l=36u
xcbus bus gnd cap_cmim w=18u l=18u

* Tail
* 8 emitters at 1 mA each, five times the master's density, to keep the tail capacitance small
xqt1 e bus et1 gnd npn13G2 Nx=2
xqt2 e bus et2 gnd npn13G2 Nx=2
xqt3 e bus et3 gnd npn13G2 Nx=2
xqt4 e bus et4 gnd npn13G2 Nx=2
* 64 ohm, 0.13 V of degeneration. The 4% more tail than 68 ohm gave makes up the swing that the drawn outputs lose.
xrt1 et1 gnd gnd rppd w=6u l=1.2u
xrt2 et2 gnd gnd rppd w=6u l=1.2u
xrt3 et3 gnd gnd rppd w=6u l=1.2u
xrt4 et4 gnd gnd rppd w=6u l=1.2u
* row ends
xqtd1 gnd gnd gnd gnd npn13G2 Nx=2
xqtd2 gnd gnd gnd gnd npn13G2 Nx=2

.ends cedrim_lim
