* Cedrim PTAT bias reference

.subckt cedrim_ref vcc gnd ibal ilim isq ibuf

* Core mirror, cascoded
* 100u/1u: 0.33 V of overdrive at 200 uA, long for output resistance
xm3 source3 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm3c base cascode source3 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm4 source4 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm4c gate cascode source4 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* One Vbe from the mirror gate to the cascode gates leaves the mirror devices about 0.55 V of Vds.
* A resistor here would be a PTAT drop, and the core's Vce would then spread past 1.6 V at fast_cold.
xqshift gate gate cascode gnd npn13G2 Nx=1

* Delta-Vbe core
* Four units against 32, each a separate instance with its own area draw, so that the delta-Vbe
* and every tail current move about 3% sigma under mismatch instead of the 6% of one unit against eight.
xq1a base base gnd gnd npn13G2 Nx=1
xq1b base base gnd gnd npn13G2 Nx=1
xq1c base base gnd gnd npn13G2 Nx=1
xq1d base base gnd gnd npn13G2 Nx=1
xq2aa collector2 base emitter2 gnd npn13G2 Nx=1
xq2ab collector2 base emitter2 gnd npn13G2 Nx=1
xq2ac collector2 base emitter2 gnd npn13G2 Nx=1
xq2ad collector2 base emitter2 gnd npn13G2 Nx=1
xq2ae collector2 base emitter2 gnd npn13G2 Nx=1
xq2af collector2 base emitter2 gnd npn13G2 Nx=1
xq2ag collector2 base emitter2 gnd npn13G2 Nx=1
xq2ah collector2 base emitter2 gnd npn13G2 Nx=1
xq2ba collector2 base emitter2 gnd npn13G2 Nx=1
xq2bb collector2 base emitter2 gnd npn13G2 Nx=1
xq2bc collector2 base emitter2 gnd npn13G2 Nx=1
xq2bd collector2 base emitter2 gnd npn13G2 Nx=1
xq2be collector2 base emitter2 gnd npn13G2 Nx=1
xq2bf collector2 base emitter2 gnd npn13G2 Nx=1
xq2bg collector2 base emitter2 gnd npn13G2 Nx=1
xq2bh collector2 base emitter2 gnd npn13G2 Nx=1
xq2ca collector2 base emitter2 gnd npn13G2 Nx=1
xq2cb collector2 base emitter2 gnd npn13G2 Nx=1
xq2cc collector2 base emitter2 gnd npn13G2 Nx=1
xq2cd collector2 base emitter2 gnd npn13G2 Nx=1
xq2ce collector2 base emitter2 gnd npn13G2 Nx=1
xq2cf collector2 base emitter2 gnd npn13G2 Nx=1
xq2cg collector2 base emitter2 gnd npn13G2 Nx=1
xq2ch collector2 base emitter2 gnd npn13G2 Nx=1
xq2da collector2 base emitter2 gnd npn13G2 Nx=1
xq2db collector2 base emitter2 gnd npn13G2 Nx=1
xq2dc collector2 base emitter2 gnd npn13G2 Nx=1
xq2dd collector2 base emitter2 gnd npn13G2 Nx=1
xq2de collector2 base emitter2 gnd npn13G2 Nx=1
xq2df collector2 base emitter2 gnd npn13G2 Nx=1
xq2dg collector2 base emitter2 gnd npn13G2 Nx=1
xq2dh collector2 base emitter2 gnd npn13G2 Nx=1
* 281 ohm: 200 uA at 27 C from the delta-Vbe of the two unit densities
xrptat emitter2 gnd gnd rppd w=4u l=4.07u
* 1.36 kohm: 0.27 V drop centres the core's Vce between 0.9 and 1.4 V over the corners
xrdrop cascode collector2 gnd rppd w=2u l=10.2u

* Outputs
* the core mirror's size, so each output copies a core branch 1:1
xmo1 sourceo1 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo1c ibal cascode sourceo1 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo2 sourceo2 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo2c ilim cascode sourceo2 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo3 sourceo3 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo3c isq cascode sourceo3 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo4 sourceo4 gate vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xmo4c ibuf cascode sourceo4 vcc sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* Start-up
* The start-up senses the core's current, not its Vbe. A Vbe sense let the core and start-up
* settle together at a few nA per branch during a slow ramp at fast_cold.
* 0.5u/80u with its gate grounded: 0.6 to 0.8 uA of pull-up
xmpull kick gnd vcc vcc sg13_hv_pmos w=0.5u l=80u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1/200 of a core branch, 1.2 uA once running
xmsense sensed gate vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* xmoff is 32 times this diode, so kick falls once a core branch carries a few uA
xmdiode sensed sensed gnd gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff kick sensed gnd gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2u/1u behind 10 kohm: up to 150 uA of kick, off to 1e-14 A once started
xstart inject kick gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pull the cascode gates, because the level-shift diode blocks a pull on the mirror gate.
xrstart cascode inject gnd rppd w=1u l=38u

* Wire loads
cw_ibal ibal gnd 30f
cw_ilim ilim gnd 30f
cw_isq isq gnd 30f
cw_ibuf ibuf gnd 30f

.ends cedrim_ref
