Limiter driving the squarer
.include kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.option warn=1 maxwarns=1000000 noinit

* Tone, level and imbalance (unbalance=1 gives 3 dB and 25 degrees)
.param fin=17g
.param vdiff=0.25
.param unbalance=0
.param vdd=3.3
.param imbalance_db={3*unbalance}
.param imbalance_deg={25*unbalance}
.param gain_p={10**(imbalance_db/40)}
.csparam f1={fin}

* Supply each block from its own source
vlim vcc_lim 0 {vdd}
vsq vcc_sq 0 {vdd}
vbias vcc_bias 0 {vdd}
xref vcc_bias 0 vcc_bias ibias_lim ibias_sq vcc_bias cedrim_ref

* Drive the limiter differentially, 50 ohm a side
vsp srcp 0 dc 0 sin(0 {0.5*vdiff*gain_p} {fin} 0 0 {imbalance_deg/2})
vsn srcn 0 dc 0 sin(0 {-0.5*vdiff/gain_p} {fin} 0 0 {-imbalance_deg/2})
rsp srcp inp 50
rsn srcn inn 50

* Load the limiter with one coil a side
xlim vcc_lim 0 inp inn limp limn lim_loadp lim_loadn ibias_lim cedrim_lim
xlimcp vcc_lim lim_loadp coil l=700p fq=17g
xlimcn vcc_lim lim_loadn coil l=700p fq=17g

* Load the squarer with its centre-tapped coil and the buffer input stand-in
xsq vcc_sq 0 limp limn outp outn sq_loadp sq_loadn ibias_sq cedrim_sq
xsqc sq_loadp vcc_sq sq_loadn coil_ct l=80p fq=34g k=0.6
cbufp outp 0 40f
cbufn outn 0 40f

.save v(inp) v(inn) v(limp) v(limn) v(outp) v(outn) i(vlim) i(vsq)
.save v(xsq.lop) v(xsq.lon) v(xsq.rfp) v(xsq.rfn)
.save v(xlim.cp) v(xlim.cn) v(xlim.e) v(xlim.et1)
.save v(xsq.qep) v(xsq.qen) v(xsq.elp1) v(xsq.eln1) v(xsq.tail) v(xsq.et1)

.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "limsq: transient at $&fin_ghz GHz"
tran 0.25p 5n 4n 0.25p
linearize
let last = length(time) - 2

* Project each waveform on the tone and its second and third harmonics
let ind = v(inp) - v(inn)
let limd = v(limp) - v(limn)
let lod = v(xsq.lop) - v(xsq.lon)
let rfd = v(xsq.rfp) - v(xsq.rfn)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2
foreach h 1 2 3
  let cs = cos(2*pi*$h*f1*time)
  let sn = sin(2*pi*$h*f1*time)
  foreach sig ind limd lod rfd outd outc
    let wave = $sig
    let z_$sig$h = 2*mean(wave[0,last]*cs[0,last]) - 2*j(mean(wave[0,last]*sn[0,last]))
  end
end

* Convert to mV peak differential and dB
let lim_in_mv = 1000*mag(z_ind1)
let lim_out_mv = 1000*mag(z_limd1)
let lo_port_mv = 1000*mag(z_lod1)
let lo_peak_mv = 1000*vecmax(abs(lod))
let rf_port_mv = 1000*mag(z_rfd1)
let rf_port_3f_db = 20*log10(mag(z_rfd1)/mag(z_rfd3))
let port_phase_deg = (ph(z_lod1) - ph(z_rfd1))*180/pi
if port_phase_deg > 180
  let port_phase_deg = port_phase_deg - 360
end
if port_phase_deg < -180
  let port_phase_deg = port_phase_deg + 360
end
let out_2f_mv = 1000*mag(z_outd2)
let out_f_dbc = 20*log10(mag(z_outd2)/mag(z_outd1))
let out_3f_dbc = 20*log10(mag(z_outd2)/mag(z_outd3))
let out_cm_2f_db = 20*log10(mag(z_outd2)/mag(z_outc2))
let lim_ma = -1000*mean(i(vlim)[0,last])
let sq_ma = -1000*mean(i(vsq)[0,last])

* Take the collector-emitter voltage of each device group
let lim_pair_p = v(xlim.cp) - v(xlim.e)
let lim_pair_n = v(xlim.cn) - v(xlim.e)
let lim_casc_p = v(limp) - v(xlim.cp)
let lim_casc_n = v(limn) - v(xlim.cn)
let lim_tail = v(xlim.e) - v(xlim.et1)
let sq_quad1 = v(outp) - v(xsq.qep)
let sq_quad2 = v(outn) - v(xsq.qep)
let sq_quad3 = v(outp) - v(xsq.qen)
let sq_quad4 = v(outn) - v(xsq.qen)
let sq_lower_p = v(xsq.qep) - v(xsq.elp1)
let sq_lower_n = v(xsq.qen) - v(xsq.eln1)
let sq_tail = v(xsq.tail) - v(xsq.et1)

* Count the time points where a device passes 1.6 V, once for each instance in parallel
let over = 16*((lim_pair_p gt 1.6) + (lim_pair_n gt 1.6))
let over = over + 4*((lim_casc_p gt 1.6) + (lim_casc_n gt 1.6)) + 4*(lim_tail gt 1.6)
let over = over + 4*((sq_quad1 gt 1.6) + (sq_quad2 gt 1.6) + (sq_quad3 gt 1.6) + (sq_quad4 gt 1.6))
let over = over + 8*((sq_lower_p gt 1.6) + (sq_lower_n gt 1.6)) + 3*(sq_tail gt 1.6)
let vce_max_warnings = mean(over)*length(over)

* Print the figures
echo "lim_in_mv = $&lim_in_mv"
echo "lim_out_mv = $&lim_out_mv"
echo "lo_port_mv = $&lo_port_mv"
echo "lo_peak_mv = $&lo_peak_mv"
echo "rf_port_mv = $&rf_port_mv"
echo "rf_port_3f_db = $&rf_port_3f_db"
echo "port_phase_deg = $&port_phase_deg"
echo "out_2f_mv = $&out_2f_mv"
echo "out_f_dbc = $&out_f_dbc"
echo "out_3f_dbc = $&out_3f_dbc"
echo "out_cm_2f_db = $&out_cm_2f_db"
echo "lim_ma = $&lim_ma"
echo "sq_ma = $&sq_ma"
echo "vce_max_warnings = $&vce_max_warnings"
foreach group lim_pair_p lim_pair_n lim_casc_p lim_casc_n lim_tail sq_quad1 sq_quad2 sq_quad3 sq_quad4 sq_lower_p sq_lower_n sq_tail
  let vce_low = vecmin($group)
  let vce_high = vecmax($group)
  echo "vce_min_$group = $&vce_low"
  echo "vce_max_$group = $&vce_high"
end
.endc
.end
