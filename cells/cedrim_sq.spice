* Gilbert squarer

.subckt cedrim_sq vcc gnd inp inn outp outn loadp loadn ibias

* LO high-pass
* 120 fF and 57 ohm against the quad's 50 fF put the corner at 16.5 GHz
xclop inp lop cap_cmim w=8.9u l=8.9u
xclon inn lon cap_cmim w=8.9u l=8.9u
xrlop lop qbias gnd rppd w=6u l=1.05u
xrlon lon qbias gnd rppd w=6u l=1.05u

* Quad base bias
* The divider returns to the lower pair's tail, not to gnd, so the quad base follows the PTAT stack
* as well as 0.79 of vcc. Returned to gnd, it lets the lower pair pass 1.6 V at fast_cold.
xrqt vcc qbias gnd rppd w=1u l=7.13u
xrqb qbias tail gnd rppd w=1u l=27.2u
* 387 fF, 0.58 ns with the divider
xcqb qbias gnd cap_cmim w=16u l=16u

* RF low-pass and divider
* 204 ohm into the divider's 45 fF in series puts the corner near 16.5 GHz, as the LO's
xrrfp inp rfxp gnd rppd w=4u l=2.87u
xrrfn inn rfxn gnd rppd w=4u l=2.87u
* 152 fF over 48 fF plus the base's 17 fF passes 0.7 of the filtered swing
xcdivp rfxp rfp cap_cmim w=10u l=10u
xcdivn rfxn rfn cap_cmim w=10u l=10u
xcbp rfp gnd cap_cmim w=5.6u l=5.6u
xcbn rfn gnd cap_cmim w=5.6u l=5.6u
* 2 kohm, 0.43 ns with the divider
xrbp ibias rfp gnd rppd w=1u l=7.6u
xrbn ibias rfn gnd rppd w=1u l=7.6u

* Master and lower-pair bias
* The pin sits one Vbe above a PTAT drop of 0.78 V in rppd, and the lower pair copies it to its emitters.
* The lower pair and the tail take their base current from the pin, 8% of it at 27 C.
xrlvl ibias cm gnd rppd w=1u l=12.2u
* one unit at 185 uA, 0.19 V of degeneration
xqm cm cm em gnd npn13G2 Nx=1
xrm em gnd gnd rppd w=2u l=7.4u
* 97 fF filters the pin, 0.3 ns
xclp ibias gnd cap_cmim w=8u l=8u

* Quad
* 4 units a device, up to 0.75 mA each, for 2.2 mV of Vbe offset sigma a device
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
* 8 units a side, 0.35 mA each, for 1.4 mV of Vbe offset sigma a side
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
* 400 ohm each, 0.14 V, so a 300 mV RF port steers under half the tail
xrlp1 elp1 tail gnd rppd w=2u l=2.8u
xrlp2 elp2 tail gnd rppd w=2u l=2.8u
xrlp3 elp3 tail gnd rppd w=2u l=2.8u
xrlp4 elp4 tail gnd rppd w=2u l=2.8u
xrlp5 elp5 tail gnd rppd w=2u l=2.8u
xrlp6 elp6 tail gnd rppd w=2u l=2.8u
xrlp7 elp7 tail gnd rppd w=2u l=2.8u
xrlp8 elp8 tail gnd rppd w=2u l=2.8u
xrln1 eln1 tail gnd rppd w=2u l=2.8u
xrln2 eln2 tail gnd rppd w=2u l=2.8u
xrln3 eln3 tail gnd rppd w=2u l=2.8u
xrln4 eln4 tail gnd rppd w=2u l=2.8u
xrln5 eln5 tail gnd rppd w=2u l=2.8u
xrln6 eln6 tail gnd rppd w=2u l=2.8u
xrln7 eln7 tail gnd rppd w=2u l=2.8u
xrln8 eln8 tail gnd rppd w=2u l=2.8u
* row ends
xqld1 gnd gnd gnd gnd npn13G2 Nx=1
xqld2 gnd gnd gnd gnd npn13G2 Nx=1

* Tail
* 6 emitters at 1 mA each, five times the master's density, to keep the tail capacitance small
xqt1 tail cm et1 gnd npn13G2 Nx=2
xqt2 tail cm et2 gnd npn13G2 Nx=2
xqt3 tail cm et3 gnd npn13G2 Nx=2
* 55 ohm, 0.11 V of degeneration
xrt1 et1 gnd gnd rppd w=6u l=1.01u
xrt2 et2 gnd gnd rppd w=6u l=1.01u
xrt3 et3 gnd gnd rppd w=6u l=1.01u
* row ends
xqtd1 gnd gnd gnd gnd npn13G2 Nx=2
xqtd2 gnd gnd gnd gnd npn13G2 Nx=2

* Loads
* 60 ohm, 0.18 V at 27 C. The 2f common mode returns through the centre-tapped coil's l(1-k) at the
* load ports, because no resistor or capacitor centre tap can make it lower than the differential load.
xrlp outp loadp gnd rsil w=2u l=15.8u
xrln outn loadn gnd rsil w=2u l=15.8u

* Wire loads
cw_lop lop gnd 6f
cw_lon lon gnd 6f
cw_rfp rfp gnd 4f
cw_rfn rfn gnd 4f
cw_qep qep gnd 4f
cw_qen qen gnd 4f
cw_tail tail gnd 3f
cw_outp outp gnd 4f
cw_outn outn gnd 4f

.ends cedrim_sq
