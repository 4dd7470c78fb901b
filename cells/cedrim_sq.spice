* Gilbert squarer

.subckt cedrim_sq vcc gnd inp inn outp outn tap ibias

* LO high-pass
* 120 fF and 51 ohm against the quad's 50 fF put the corner at 19 GHz
xclop inp lop cap_cmim w=8.9u l=8.9u
xclon inn lon cap_cmim w=8.9u l=8.9u
xrlop lop qbias gnd rppd w=6u l=0.9u
xrlon lon qbias gnd rppd w=6u l=0.9u

* Quad base bias
* Three diodes under the divider set qbias near 0.56 vcc plus 1.3 Vbe. It falls with the quad's Vbe when hot
* and follows the supply less than a plain divider, so the quad's emitters sit lower at fast_hot and higher
* at slow_cold. That keeps the lower pair under 1.5 V at fast_hot without squeezing it at slow_cold.
* 1.35 kohm, 0.28 mA at tt
xrqt vcc qbias gnd rppd w=1u l=5u
* 1.74 kohm puts qbias at 2.92 V at tt
xrqb qbias qd1 gnd rppd w=1u l=6.5u
* one unit each, near half the quad's current density
xqd1 qd1 qd1 qd2 gnd npn13G2 Nx=1
xqd2 qd2 qd2 qd3 gnd npn13G2 Nx=1
xqd3 qd3 qd3 gnd gnd npn13G2 Nx=1
* 387 fF, 0.31 ns with the divider
xcqb qbias gnd cap_cmim w=16u l=16u

* RF low-pass and divider
* 187 ohm into the divider's 45 fF in series puts the corner at 19 GHz, as the LO's
xrrfp inp rfxp gnd rppd w=4u l=2.62u
xrrfn inn rfxn gnd rppd w=4u l=2.62u
* 152 fF over 22 fF, the base's 17 fF and the 25 fF of drawn wiring on rfp and rfn passes 0.7 of the filtered swing
xcdivp rfxp rfp cap_cmim w=10u l=10u
xcdivn rfxn rfn cap_cmim w=10u l=10u
xcbp rfp gnd cap_cmim w=3.8u l=3.8u
xcbn rfn gnd cap_cmim w=3.8u l=3.8u
* 2 kohm, 0.43 ns with the divider
xrbp lowerbias rfp gnd rppd w=1u l=7.6u
xrbn lowerbias rfn gnd rppd w=1u l=7.6u

* Lower-pair bias replica
* The replica is fed from vcc, not from the pin, so the lower pair's base current does not rob the master.
* 450 uA keeps the droop from that base current near 35 mV.
xrsup vcc lowerbias gnd rppd w=1u l=12u
* one unit, one Vbe below the lower pair's bases
xqrep lowerbias lowerbias replica gnd npn13G2 Nx=1
* 2.25 kohm, 1.0 V at 27 C, so the lower pair's emitters sit near 0.99 V
xrrep replica gnd gnd rppd w=1u l=8.5u
* 152 fF, 0.2 ns with the replica
xcpb lowerbias gnd cap_cmim w=10u l=10u

* Master and helper
* The helper feeds the tail and master bases from vcc, so the pin current reaches the master whole.
* 2 kohm keeps the master's Vce under 1.6 V at fast_cold
xrmc ibias mc gnd rppd w=1u l=7.4u
* one unit at 200 uA, 0.13 V of degeneration
xqm mc bus em gnd npn13G2 Nx=1
xrm em gnd gnd rppd w=2u l=4.6u
* The helper's collector hangs one diode below vcc, so its Vce grows with the supply and as Vbe falls when
* hot. The bleeder's current grows the same way, and its drop in xrhc holds the helper at 0.8 to 1.3 V.
xqhd vcc vcc hd gnd npn13G2 Nx=1
* 2.3 kohm, 0.22 mA of helper and bleeder current at tt
xrhc hd hc gnd rppd w=1u l=8.6u
* 19 kohm bleeder, 0.1 mA at tt
xrhb hc gnd gnd rppd w=0.5u l=38u
* one unit, it carries the pull-down and the tail's base current
xqh hc ibias bus gnd npn13G2 Nx=1
* 110 uA of pull-down keeps the helper conducting
xrpd bus gnd gnd rppd w=1u l=36u
* 490 fF holds the tail bases
xcbus bus gnd cap_cmim w=18u l=18u

* Quad
* 4 units a device, up to 1.2 mA each, for 2.2 mV of Vbe offset sigma a device
xq1a outp lop qep gnd npn13G2 Nx=1
xq1b outp lop qep gnd npn13G2 Nx=1
xq1c outp lop qep gnd npn13G2 Nx=1
xq1d outp lop qep gnd npn13G2 Nx=1
xq2a outn lon qep gnd npn13G2 Nx=1
xq2b outn lon qep gnd npn13G2 Nx=1
xq2c outn lon qep gnd npn13G2 Nx=1
xq2d outn lon qep gnd npn13G2 Nx=1
xq3a outp lon qen gnd npn13G2 Nx=1
xq3b outp lon qen gnd npn13G2 Nx=1
xq3c outp lon qen gnd npn13G2 Nx=1
xq3d outp lon qen gnd npn13G2 Nx=1
xq4a outn lop qen gnd npn13G2 Nx=1
xq4b outn lop qen gnd npn13G2 Nx=1
xq4c outn lop qen gnd npn13G2 Nx=1
xq4d outn lop qen gnd npn13G2 Nx=1
* row ends
xqqd1 gnd gnd gnd gnd npn13G2 Nx=1
xqqd2 gnd gnd gnd gnd npn13G2 Nx=1

* Lower pair
* 8 units a side, 0.58 mA each, for 1.4 mV of Vbe offset sigma a side
xqlp1 qep rfp elp1 gnd npn13G2 Nx=1
xqlp2 qep rfp elp2 gnd npn13G2 Nx=1
xqlp3 qep rfp elp3 gnd npn13G2 Nx=1
xqlp4 qep rfp elp4 gnd npn13G2 Nx=1
xqlp5 qep rfp elp5 gnd npn13G2 Nx=1
xqlp6 qep rfp elp6 gnd npn13G2 Nx=1
xqlp7 qep rfp elp7 gnd npn13G2 Nx=1
xqlp8 qep rfp elp8 gnd npn13G2 Nx=1
xqln1 qen rfn eln1 gnd npn13G2 Nx=1
xqln2 qen rfn eln2 gnd npn13G2 Nx=1
xqln3 qen rfn eln3 gnd npn13G2 Nx=1
xqln4 qen rfn eln4 gnd npn13G2 Nx=1
xqln5 qen rfn eln5 gnd npn13G2 Nx=1
xqln6 qen rfn eln6 gnd npn13G2 Nx=1
xqln7 qen rfn eln7 gnd npn13G2 Nx=1
xqln8 qen rfn eln8 gnd npn13G2 Nx=1
* 242 ohm each, 0.14 V. The lower pair steers 95 % of its tail at about 0.37 V, so it stays linear at the slow
* corners' 200 to 300 mV and compresses the fast corners' 400 to 500 mV. Against 400 ohm that lifts p2f at
* slow_hot 21 GHz by 3 dB and at fast_cold 17 GHz by 0.6 dB.
xrlp1 elp1 tail gnd rppd w=2u l=1.6u
xrlp2 elp2 tail gnd rppd w=2u l=1.6u
xrlp3 elp3 tail gnd rppd w=2u l=1.6u
xrlp4 elp4 tail gnd rppd w=2u l=1.6u
xrlp5 elp5 tail gnd rppd w=2u l=1.6u
xrlp6 elp6 tail gnd rppd w=2u l=1.6u
xrlp7 elp7 tail gnd rppd w=2u l=1.6u
xrlp8 elp8 tail gnd rppd w=2u l=1.6u
xrln1 eln1 tail gnd rppd w=2u l=1.6u
xrln2 eln2 tail gnd rppd w=2u l=1.6u
xrln3 eln3 tail gnd rppd w=2u l=1.6u
xrln4 eln4 tail gnd rppd w=2u l=1.6u
xrln5 eln5 tail gnd rppd w=2u l=1.6u
xrln6 eln6 tail gnd rppd w=2u l=1.6u
xrln7 eln7 tail gnd rppd w=2u l=1.6u
xrln8 eln8 tail gnd rppd w=2u l=1.6u
* row ends
xqld1 gnd gnd gnd gnd npn13G2 Nx=1
xqld2 gnd gnd gnd gnd npn13G2 Nx=1

* Tail
* 8 emitters at 1.15 mA each, six times the master's density, to keep the tail capacitance small
xqt1 tail bus et1 gnd npn13G2 Nx=2
xqt2 tail bus et2 gnd npn13G2 Nx=2
xqt3 tail bus et3 gnd npn13G2 Nx=2
xqt4 tail bus et4 gnd npn13G2 Nx=2
* 20 ohm, 0.05 V of degeneration, which leaves the tail 0.5 V at slow_hot; 0.5 um is the kit's shortest rppd
xrt1 et1 gnd gnd rppd w=10u l=0.5u
xrt2 et2 gnd gnd rppd w=10u l=0.5u
xrt3 et3 gnd gnd rppd w=10u l=0.5u
xrt4 et4 gnd gnd rppd w=10u l=0.5u
* row ends
xqtd1 gnd gnd gnd gnd npn13G2 Nx=2
xqtd2 gnd gnd gnd gnd npn13G2 Nx=2

* Load
* The coil's ends reach the collectors and its centre tap comes back here, so 2f common mode sees
* only the coil's l(1-k). The differential load sits across the outputs and carries no DC.
* 143 ohm, with the 130 pH coil halves a Q of about 1.5 over 26 to 42 GHz
xrload outp outn gnd rsil w=2u l=40u
* 12.5 ohm, 0.11 V at 27 C, 16 um wide for 11 mA at 85 C
xrdrop vcc tap gnd rppd w=16u l=0.5u
* 3 pF, 1.6 ohm at 34 GHz
xctap tap gnd cap_cmim w=45u l=45u

.ends cedrim_sq
