Limiter driving the squarer
.include kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.include ../../cells/cedrim_buf.spice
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
vbuf vcc_buf 0 {vdd}
vbias vcc_bias 0 {vdd}
xref vcc_bias 0 vcc_bias ibias_lim ibias_sq ibias_buf cedrim_ref

* Drive the limiter differentially, 50 ohm a side
vsp srcp 0 dc 0 sin(0 {0.5*vdiff*gain_p} {fin} 0 0 {imbalance_deg/2})
vsn srcn 0 dc 0 sin(0 {-0.5*vdiff/gain_p} {fin} 0 0 {-imbalance_deg/2})
rsp srcp inp 50
rsn srcn inn 50

* Load the limiter with one coil a side
xlim vcc_lim 0 inp inn limp limn lim_loadp lim_loadn ibias_lim cedrim_lim
xlimcp vcc_lim lim_loadp coil l=700p fq=17g
xlimcn vcc_lim lim_loadn coil l=700p fq=17g

* Load the squarer with its centre-tapped coil and the buffer
xsq vcc_sq 0 limp limn outp outn sq_tap ibias_sq cedrim_sq
xsqc outp sq_tap outn coil_ct l=100p fq=34g k=0.6
xbuf vcc_buf 0 outp outn bufp bufn buf_loadp buf_loadn ibias_buf cedrim_buf
xbufc buf_loadp vcc_buf buf_loadn coil_ct l=80p fq=34g k=0.6

* Load the buffer with 100 ohm and the next limiter's input, 6 ohm and 112 fF a side at tt
rload bufp bufn 100
rnextp bufp nextp 6
rnextn bufn nextn 6
cnextp nextp 0 112f
cnextn nextn 0 112f

.save v(inp) v(inn) v(limp) v(limn) v(outp) v(outn) v(bufp) v(bufn) v(sq_tap) i(vlim) i(vsq) i(vbuf)
.save v(xlim.bp) v(xlim.bn) v(xsq.lop) v(xsq.lon) v(xsq.rfp) v(xsq.rfn)
.save v(xlim.cp) v(xlim.cn) v(xlim.e) v(xlim.et1)
.save v(xlim.mc) v(xlim.em) v(xlim.hc) v(xlim.bus) v(xlim.pbias) v(xlim.erep)
.save v(xsq.qep) v(xsq.qen) v(xsq.elp1) v(xsq.eln1) v(xsq.tail) v(xsq.et1)
.save v(xsq.mc) v(xsq.em) v(xsq.hc) v(xsq.bus)
.save v(xbuf.collectorp) v(xbuf.collectorn) v(xbuf.emitterp) v(xbuf.emittern) v(xbuf.cascodep) v(xbuf.cascoden)
.save @q.xsq.xqt1.qnpn13g2[ic] @q.xsq.xqt2.qnpn13g2[ic] @q.xsq.xqt3.qnpn13g2[ic] @q.xsq.xqt4.qnpn13g2[ic]
.save @q.xsq.xqm.qnpn13g2[ic] @n.xref.xmo3.nsg13_hv_pmos[ids]
.save v(xbuf.tailcollectorp) v(xbuf.tailcollectorn) v(xbuf.tailp) v(xbuf.tailn)

.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "limsq: transient at $&fin_ghz GHz"
tran 0.25p 5n 4n 0.25p
linearize
let last = length(time) - 2

* Project each waveform on the tone and its second and third harmonics
let ind = v(inp) - v(inn)
let based = v(xlim.bp) - v(xlim.bn)
let limd = v(limp) - v(limn)
let lod = v(xsq.lop) - v(xsq.lon)
let rfd = v(xsq.rfp) - v(xsq.rfn)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2
let bufd = v(bufp) - v(bufn)
let bufc = (v(bufp) + v(bufn))/2
let outsp = v(outp)
let outsn = v(outn)
let bufsp = v(bufp)
let bufsn = v(bufn)
foreach h 1 2 3
  let cs = cos(2*pi*$h*f1*time)
  let sn = sin(2*pi*$h*f1*time)
  foreach sig ind based limd lod rfd outd outc bufd bufc outsp outsn bufsp bufsn
    let wave = $sig
    let z_$sig$h = 2*mean(wave[0,last]*cs[0,last]) - 2*j(mean(wave[0,last]*sn[0,last]))
  end
end

* Convert to mV peak differential and dB
let lim_in_mv = 1000*mag(z_ind1)
let lim_base_mv = 1000*mag(z_based1)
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
let out_imb_db = abs(20*log10(mag(z_outsp2)/mag(z_outsn2)))
let out_phase_err_deg = 180 - abs(ph(z_outsp2/z_outsn2))*180/pi
let buf_2f_mv = 1000*mag(z_bufd2)
let buf_2f_dbm = 10*log10((mag(z_bufd2)^2)/2/100/1e-3)
let buf_f_dbc = 20*log10(mag(z_bufd2)/mag(z_bufd1))
let buf_3f_dbc = 20*log10(mag(z_bufd2)/mag(z_bufd3))
let buf_cm_2f_dbc = 20*log10(mag(z_bufd2)/2/mag(z_bufc2))
let buf_imb_db = abs(20*log10(mag(z_bufsp2)/mag(z_bufsn2)))
let buf_phase_err_deg = 180 - abs(ph(z_bufsp2/z_bufsn2))*180/pi
let lim_ma = -1000*mean(i(vlim)[0,last])
let sq_ma = -1000*mean(i(vsq)[0,last])
let buf_ma = -1000*mean(i(vbuf)[0,last])
let sq_tap_v = mean(v(sq_tap)[0,last])
let sq_tail = @q.xsq.xqt1.qnpn13g2[ic] + @q.xsq.xqt2.qnpn13g2[ic] + @q.xsq.xqt3.qnpn13g2[ic] + @q.xsq.xqt4.qnpn13g2[ic]
let sq_tail_ma = 1000*mean(sq_tail[0,last])
let sq_pin_ua = 1e6*abs(mean(@n.xref.xmo3.nsg13_hv_pmos[ids][0,last]))
let sq_master_ua = 1e6*mean(@q.xsq.xqm.qnpn13g2[ic][0,last])
let sq_base_share = 1 - sq_master_ua/sq_pin_ua

* Take the collector-emitter voltage of each device group
let lim_pair_p = v(xlim.cp) - v(xlim.e)
let lim_pair_n = v(xlim.cn) - v(xlim.e)
let lim_casc_p = v(limp) - v(xlim.cp)
let lim_casc_n = v(limn) - v(xlim.cn)
let lim_tail = v(xlim.e) - v(xlim.et1)
let lim_master = v(xlim.mc) - v(xlim.em)
let lim_helper = v(xlim.hc) - v(xlim.bus)
let lim_replica = v(xlim.pbias) - v(xlim.erep)
let sq_quad1 = v(outp) - v(xsq.qep)
let sq_quad2 = v(outn) - v(xsq.qep)
let sq_quad3 = v(outp) - v(xsq.qen)
let sq_quad4 = v(outn) - v(xsq.qen)
let sq_lower_p = v(xsq.qep) - v(xsq.elp1)
let sq_lower_n = v(xsq.qen) - v(xsq.eln1)
let sq_tail = v(xsq.tail) - v(xsq.et1)
let sq_master = v(xsq.mc) - v(xsq.em)
let sq_helper = v(xsq.hc) - v(xsq.bus)
let buf_pair_p = v(xbuf.collectorp) - v(xbuf.emitterp)
let buf_pair_n = v(xbuf.collectorn) - v(xbuf.emittern)
let buf_casc_p = v(xbuf.cascodep) - v(xbuf.collectorp)
let buf_casc_n = v(xbuf.cascoden) - v(xbuf.collectorn)
let buf_tail_p = v(xbuf.tailcollectorp) - v(xbuf.tailp)
let buf_tail_n = v(xbuf.tailcollectorn) - v(xbuf.tailn)

* Count the time points where a device passes 1.6 V, once for each instance in parallel
let over = 16*((lim_pair_p gt 1.6) + (lim_pair_n gt 1.6))
let over = over + 4*((lim_casc_p gt 1.6) + (lim_casc_n gt 1.6)) + 4*(lim_tail gt 1.6)
let over = over + (lim_master gt 1.6) + (lim_helper gt 1.6) + (lim_replica gt 1.6)
let over = over + 4*((sq_quad1 gt 1.6) + (sq_quad2 gt 1.6) + (sq_quad3 gt 1.6) + (sq_quad4 gt 1.6))
let over = over + 8*((sq_lower_p gt 1.6) + (sq_lower_n gt 1.6)) + 4*(sq_tail gt 1.6)
let over = over + (sq_master gt 1.6) + (sq_helper gt 1.6)
let over = over + (buf_pair_p gt 1.6) + (buf_pair_n gt 1.6) + (buf_casc_p gt 1.6) + (buf_casc_n gt 1.6)
let over = over + (buf_tail_p gt 1.6) + (buf_tail_n gt 1.6)
let vce_max_warnings = mean(over)*length(over)

* Print the figures
echo "lim_in_mv = $&lim_in_mv"
echo "lim_base_mv = $&lim_base_mv"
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
echo "out_imb_db = $&out_imb_db"
echo "out_phase_err_deg = $&out_phase_err_deg"
echo "buf_2f_mv = $&buf_2f_mv"
echo "buf_2f_dbm = $&buf_2f_dbm"
echo "buf_f_dbc = $&buf_f_dbc"
echo "buf_3f_dbc = $&buf_3f_dbc"
echo "buf_cm_2f_dbc = $&buf_cm_2f_dbc"
echo "buf_imb_db = $&buf_imb_db"
echo "buf_phase_err_deg = $&buf_phase_err_deg"
echo "lim_ma = $&lim_ma"
echo "sq_ma = $&sq_ma"
echo "buf_ma = $&buf_ma"
echo "sq_tap_v = $&sq_tap_v"
echo "sq_tail_ma = $&sq_tail_ma"
echo "sq_pin_ua = $&sq_pin_ua"
echo "sq_master_ua = $&sq_master_ua"
echo "sq_base_share = $&sq_base_share"
echo "vce_max_warnings = $&vce_max_warnings"
foreach group lim_pair_p lim_pair_n lim_casc_p lim_casc_n lim_tail lim_master lim_helper lim_replica sq_quad1 sq_quad2 sq_quad3 sq_quad4 sq_lower_p sq_lower_n sq_tail sq_master sq_helper buf_pair_p buf_pair_n buf_casc_p buf_casc_n buf_tail_p buf_tail_n
  let vce_low = vecmin($group)
  let vce_high = vecmax($group)
  echo "vce_min_$group = $&vce_low"
  echo "vce_max_$group = $&vce_high"
end
.endc
.end
