Output buffer, 26 to 42 GHz
.include kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.include ../../cells/cedrim_buf.spice
.include ../squarer_input.spice
* ngspice prints only the first five SOA warnings of a run unless maxwarns is raised
.option warn=1 maxwarns=100000
* KLU, as in the tran bench, for the extracted squarer and limiter
.option klu

.param vdd=3.3 fout=34g ipk=4.2m cmshare=0

* Power and bias the buffer, and the squarer and next limiter from their own sources
vcc vcc 0 {vdd}
vsq vcc_sq 0 {vdd}
vnext vcc_next 0 {vdd}
xref vcc 0 vcc vcc vcc ibias cedrim_ref
xrefsq vcc_sq 0 vcc_sq ilim isq vcc_sq cedrim_ref

* Use an undriven squarer and its coil as the source impedance.
* The 2f current that its quad would carry is injected at its collectors, with common mode on top.
xsq vcc_sq 0 vcc_sq vcc_sq inp inn sq_tap isq cedrim_sq
xsqc inp sq_tap inn coil_ct l=100p fq=34g k=0.6
isigp inp 0 sin(0 {ipk/2} {fout} 0 0 0)
isign inn 0 sin(0 {ipk/2} {fout} 0 0 180)
icmp inp 0 sin(0 {cmshare*ipk/2} {fout} 0 0 0)
icmn inn 0 sin(0 {cmshare*ipk/2} {fout} 0 0 0)

* Place the buffer and its coil
xbuf vcc 0 inp inn outp outn loadp loadn ibias cedrim_buf
xcoil loadp vcc loadn coil_ct l=80p fq=34g k=0.6

* Load with 100 ohm and the next doubler's limiter
rload outp outn 100
xnext vcc_next 0 outp outn nextp nextn nextloadp nextloadn ilim cedrim_lim
xnextcp nextloadp vcc_next coil l=700p fq=17g
xnextcn nextloadn vcc_next coil l=700p fq=17g
* The next limiter's own load, as in the tran bench, so that its cascodes stay in their Vce range
xnextsq nextp nextn 0 squarer_input

.save v(inp) v(inn) v(outp) v(outn) v(vcc) i(vcc)
.save v(xbuf.cascodep) v(xbuf.cascoden) v(xbuf.collectorp) v(xbuf.collectorn)
.save v(xbuf.emitterp) v(xbuf.emittern) v(xbuf.tailcollectorp) v(xbuf.tailcollectorn)
.save v(xbuf.tailp) v(xbuf.tailn)
.save v(xbuf.mastercollector) v(xbuf.master) v(xbuf.helper) v(xbuf.tailbase)
.save v(xbuf.pairbias) v(xbuf.cascodebase) v(xbuf.sink) v(xbuf.sinkemitter)
.save v(xbuf.feed) v(xbuf.drop)

.control
* Take each tone at full drive, 10 dB down and with common mode
foreach tone 26g 34g 42g
  alterparam fout=$tone
  alterparam ipk=4.2m
  alterparam cmshare=0
  reset
  echo "buf: $tone, balanced drive"
  tran 0.25p 4n 3n
  linearize

  * Take the tone from the last 1 ns, a whole number of cycles.
  * Remove the mean first, because the window holds both end samples and would leak DC into the bin.
  let wt = 2*pi*$tone*time
  let ac_p = v(outp)-mean(v(outp))
  let ac_n = v(outn)-mean(v(outn))
  let zp = 2*mean(ac_p*cos(wt)) - j(2*mean(ac_p*sin(wt)))
  let zn = 2*mean(ac_n*cos(wt)) - j(2*mean(ac_n*sin(wt)))
  let vout_mv = 1000*mag(zp-zn)
  let pout_dbm = 10*log10(mag(zp-zn)^2/2/100/1e-3)
  let in_d = (v(inp)-v(inn))-mean(v(inp)-v(inn))
  let vin_mv = 1000*mag(2*mean(in_d*cos(wt)) - j(2*mean(in_d*sin(wt))))
  let gain_db = db(vout_mv/vin_mv)
  let out_cm_2f_dbc = db(mag(zp-zn)/2/mag((zp+zn)/2))
  let imbalance_db = db(mag(zp/zn))
  let phase_error_deg = 180-abs(ph(zp/zn))*180/pi
  let icc_ma = -1000*mean(i(vcc))

  * Find each group's Vce extremes and count samples beyond vce_max
  let vce_pairp = v(xbuf.collectorp)-v(xbuf.emitterp)
  let vce_pairn = v(xbuf.collectorn)-v(xbuf.emittern)
  let vce_casp = v(xbuf.cascodep)-v(xbuf.collectorp)
  let vce_casn = v(xbuf.cascoden)-v(xbuf.collectorn)
  let vce_tailp = v(xbuf.tailcollectorp)-v(xbuf.tailp)
  let vce_tailn = v(xbuf.tailcollectorn)-v(xbuf.tailn)
  let vce_master = v(xbuf.mastercollector)-v(xbuf.master)
  let vce_helper = v(xbuf.helper)-v(xbuf.tailbase)
  let vce_level = v(xbuf.pairbias)-v(xbuf.tailbase)
  let vce_feed = v(vcc)-v(xbuf.feed)
  let vce_drop1 = v(xbuf.cascodebase)-v(xbuf.drop)
  let vce_drop2 = v(xbuf.drop)-v(xbuf.sink)
  let vce_sink = v(xbuf.sink)-v(xbuf.sinkemitter)
  let pair_min = min(vecmin(vce_pairp), vecmin(vce_pairn))
  let pair_max = max(vecmax(vce_pairp), vecmax(vce_pairn))
  let cascode_min = min(vecmin(vce_casp), vecmin(vce_casn))
  let cascode_max = max(vecmax(vce_casp), vecmax(vce_casn))
  let tail_min = min(vecmin(vce_tailp), vecmin(vce_tailn))
  let tail_max = max(vecmax(vce_tailp), vecmax(vce_tailn))
  let bias_min = min(min(vecmin(vce_master), vecmin(vce_helper)), min(vecmin(vce_level), vecmin(vce_sink)))
  let bias_min = min(bias_min, min(vecmin(vce_feed), min(vecmin(vce_drop1), vecmin(vce_drop2))))
  let bias_max = max(max(vecmax(vce_master), vecmax(vce_helper)), max(vecmax(vce_level), vecmax(vce_sink)))
  let bias_max = max(bias_max, max(vecmax(vce_feed), max(vecmax(vce_drop1), vecmax(vce_drop2))))
  let over = vce_pairp gt 1.6
  let over = over + (vce_pairn gt 1.6) + (vce_casp gt 1.6) + (vce_casn gt 1.6)
  let over = over + (vce_tailp gt 1.6) + (vce_tailn gt 1.6) + (vce_master gt 1.6)
  let over = over + (vce_helper gt 1.6) + (vce_level gt 1.6) + (vce_sink gt 1.6)
  let over = over + (vce_feed gt 1.6) + (vce_drop1 gt 1.6) + (vce_drop2 gt 1.6)
  let vce_over = length(over)*mean(over)
  echo "vin_mv_$tone = $&vin_mv"
  echo "vout_mv_$tone = $&vout_mv"
  echo "pout_dbm_$tone = $&pout_dbm"
  echo "gain_db_$tone = $&gain_db"
  echo "out_cm_2f_dbc_$tone = $&out_cm_2f_dbc"
  echo "imbalance_db_$tone = $&imbalance_db"
  echo "phase_error_deg_$tone = $&phase_error_deg"
  echo "icc_ma_$tone = $&icc_ma"
  echo "vce_over_$tone = $&vce_over"
  echo "vce_pair_min_$tone = $&pair_min"
  echo "vce_pair_max_$tone = $&pair_max"
  echo "vce_cascode_min_$tone = $&cascode_min"
  echo "vce_cascode_max_$tone = $&cascode_max"
  echo "vce_tail_min_$tone = $&tail_min"
  echo "vce_tail_max_$tone = $&tail_max"
  echo "vce_bias_min_$tone = $&bias_min"
  echo "vce_bias_max_$tone = $&bias_max"
  set full_mv = "$&vout_mv"

  alterparam ipk=1.33m
  reset
  echo "buf: $tone, drive 10 dB down"
  tran 0.25p 4n 3n
  linearize
  let wt = 2*pi*$tone*time
  let ac_p = v(outp)-mean(v(outp))
  let ac_n = v(outn)-mean(v(outn))
  let zp = 2*mean(ac_p*cos(wt)) - j(2*mean(ac_p*sin(wt)))
  let zn = 2*mean(ac_n*cos(wt)) - j(2*mean(ac_n*sin(wt)))
  * Compare the gain with the full drive's
  let compression_db = db(3.1623*1000*mag(zp-zn)/$full_mv)
  echo "compression_db_$tone = $&compression_db"

  alterparam ipk=4.2m
  alterparam cmshare=0.1
  reset
  echo "buf: $tone, 10 % common mode a side"
  tran 0.25p 4n 3n
  linearize
  let wt = 2*pi*$tone*time
  let ac_p = v(outp)-mean(v(outp))
  let ac_n = v(outn)-mean(v(outn))
  let zp = 2*mean(ac_p*cos(wt)) - j(2*mean(ac_p*sin(wt)))
  let zn = 2*mean(ac_n*cos(wt)) - j(2*mean(ac_n*sin(wt)))
  let in_p = v(inp)-mean(v(inp))
  let in_n = v(inn)-mean(v(inn))
  let zip = 2*mean(in_p*cos(wt)) - j(2*mean(in_p*sin(wt)))
  let zin = 2*mean(in_n*cos(wt)) - j(2*mean(in_n*sin(wt)))
  * Compare the common mode with the differential signal at the input and the output
  let in_cm_2f_db = db(mag(zip-zin)/mag((zip+zin)/2))
  let cm_below_db = db(mag(zp-zn)/mag((zp+zn)/2))
  let cm_imbalance_db = db(mag(zp/zn))
  let cm_phase_error_deg = 180-abs(ph(zp/zn))*180/pi
  echo "in_cm_2f_db_$tone = $&in_cm_2f_db"
  echo "cm_below_db_$tone = $&cm_below_db"
  echo "cm_imbalance_db_$tone = $&cm_imbalance_db"
  echo "cm_phase_error_deg_$tone = $&cm_phase_error_deg"
end
.endc
.end
