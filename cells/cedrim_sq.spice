* Gilbert squarer

.subckt cedrim_sq vcc gnd inp inn outp outn tap ibias

* LO high-pass
* 120 fF and 49 ohm against the quad's 50 fF put the corner at 19 GHz
xclop inp lop cap_cmim w=8.9u l=8.9u
xclon inn lon cap_cmim w=8.9u l=8.9u
xrlop lop qbias gnd rppd w=6u l=0.9u
xrlon lon qbias gnd rppd w=6u l=0.9u

* Quad base bias
* 0.8 of vcc, so the quad emitters track vcc and the collectors
xrqt vcc qbias gnd rppd w=1u l=4.3u
xrqb qbias gnd gnd rppd w=1u l=29u
* 387 fF, 0.6 ns with the divider
xcqb qbias gnd cap_cmim w=16u l=16u

* RF low-pass and divider
* 186 ohm into the divider's 45 fF in series puts the corner at 19 GHz, as the LO's
xrrfp inp rfxp gnd rppd w=4u l=2.62u
xrrfn inn rfxn gnd rppd w=4u l=2.62u
* 152 fF over 48 fF plus the base's 17 fF passes 0.7 of the filtered swing
xcdivp rfxp rfp cap_cmim w=10u l=10u
xcdivn rfxn rfn cap_cmim w=10u l=10u
xcbp rfp gnd cap_cmim w=5.6u l=5.6u
xcbn rfn gnd cap_cmim w=5.6u l=5.6u
* 2 kohm, 0.43 ns with the divider
xrbp ibias rfp gnd rppd w=1u l=7.6u
xrbn ibias rfn gnd rppd w=1u l=7.6u

* Master and helper
* The helper feeds the tail and master bases from vcc, so only the lower pair's base current
* leaves the pin. The pin sits two Vbe up, and the lower pair copies it one Vbe down to its emitters.
* 2 kohm keeps the master's Vce under 1.6 V at fast_cold
xrmc ibias mc gnd rppd w=1u l=7.4u
* one unit at 200 uA, 0.15 V of degeneration
xqm mc bus em gnd npn13G2 Nx=1
xrm em gnd gnd rppd w=2u l=5.6u
* a diode and 1.5 kohm hold the helper's Vce at 1.1 to 1.4 V
xqhd vcc vcc hd gnd npn13G2 Nx=1
xrhc hd hc gnd rppd w=1u l=5.6u
xqh hc ibias bus gnd npn13G2 Nx=1
* 110 uA of pull-down keeps the helper conducting
xrpd bus gnd gnd rppd w=1u l=36u
* 490 fF holds the tail bases
xcbus bus gnd cap_cmim w=18u l=18u
* 97 fF filters the pin
xclp ibias gnd cap_cmim w=8u l=8u

* Quad
* 4 units a device, up to 1 mA each, for 2.2 mV of Vbe offset sigma a device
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
* 8 units a side, 0.5 mA each, for 1.4 mV of Vbe offset sigma a side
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
* 350 ohm each, 0.18 V
xrlp1 elp1 tail gnd rppd w=2u l=2.45u
xrlp2 elp2 tail gnd rppd w=2u l=2.45u
xrlp3 elp3 tail gnd rppd w=2u l=2.45u
xrlp4 elp4 tail gnd rppd w=2u l=2.45u
xrlp5 elp5 tail gnd rppd w=2u l=2.45u
xrlp6 elp6 tail gnd rppd w=2u l=2.45u
xrlp7 elp7 tail gnd rppd w=2u l=2.45u
xrlp8 elp8 tail gnd rppd w=2u l=2.45u
xrln1 eln1 tail gnd rppd w=2u l=2.45u
xrln2 eln2 tail gnd rppd w=2u l=2.45u
xrln3 eln3 tail gnd rppd w=2u l=2.45u
xrln4 eln4 tail gnd rppd w=2u l=2.45u
xrln5 eln5 tail gnd rppd w=2u l=2.45u
xrln6 eln6 tail gnd rppd w=2u l=2.45u
xrln7 eln7 tail gnd rppd w=2u l=2.45u
xrln8 eln8 tail gnd rppd w=2u l=2.45u
* row ends
xqld1 gnd gnd gnd gnd npn13G2 Nx=1
xqld2 gnd gnd gnd gnd npn13G2 Nx=1

* Tail
* 8 emitters at 1 mA each, five times the master's density, to keep the tail capacitance small
xqt1 tail bus et1 gnd npn13G2 Nx=2
xqt2 tail bus et2 gnd npn13G2 Nx=2
xqt3 tail bus et3 gnd npn13G2 Nx=2
xqt4 tail bus et4 gnd npn13G2 Nx=2
* 55 ohm, 0.11 V of degeneration
xrt1 et1 gnd gnd rppd w=8u l=0.5u
xrt2 et2 gnd gnd rppd w=8u l=0.5u
xrt3 et3 gnd gnd rppd w=8u l=0.5u
xrt4 et4 gnd gnd rppd w=8u l=0.5u
* row ends
xqtd1 gnd gnd gnd gnd npn13G2 Nx=2
xqtd2 gnd gnd gnd gnd npn13G2 Nx=2

* Load
* The coil's ends reach the collectors and its centre tap comes back here, so 2f common mode sees
* only the coil's l(1-k). The differential load sits across the outputs and carries no DC.
xrload outp outn gnd rsil w=2u l=40u
* 30 ohm from vcc to the centre tap, 0.24 V at 27 C in rppd, 10 um wide for 9.5 mA at 85 C
xrdrop vcc tap gnd rppd w=16u l=0.5u
* 3 pF decouples the centre tap, 1.6 ohm at 34 GHz
xctap tap gnd cap_cmim w=45u l=45u

.ends cedrim_sq
