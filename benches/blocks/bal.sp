Cedrim balun driving the limiter
.include kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_bal.spice
.include ../../cells/cedrim_lim.spice
.include ../squarer_input.spice
.option warn=1 maxwarns=1000

.param vdd=3.3
.csparam supply={vdd}

* Supply the balun on its own, so that its current reads alone
vbal vcc_bal 0 {vdd}
vcc vcc 0 {vdd}
xref vcc 0 ibal ilim vcc vcc cedrim_ref

* 50 ohm source, -10 dBm into a matched input
vsig source 0 dc 0 sin(0 0.2 13e9) ac 1
rsource source rfin 50

* Balun with its peaking coil
xbal vcc_bal 0 rfin balp baln bal_load ibal cedrim_bal
xcoil_bal bal_load vcc_bal coil l=250p fq=21g

* Limiter with its coils, loaded by the stand-in of the squarer's input
xlim vcc 0 balp baln limp limn lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g
xsq limp limn 0 squarer_input

* Probes of the balun output impedance, off in the transient
iprobep 0 balp dc 0 ac 0
iproben 0 baln dc 0 ac 0

.save v(rfin) v(source) v(balp) v(baln) v(xlim.bp) v(xlim.bn) i(vbal)
.save v(vcc_bal) v(ibal) v(xbal.emaster) v(xbal.input) v(xbal.collector_ce) v(xbal.emitter_ce)
.save v(xbal.collector_cascode) v(xbal.base_cascode) v(xbal.collector_follower)
.save v(xbal.drop_follower) v(xbal.emitter_follower) v(xbal.base_cc) v(xbal.collector_cc)
.save v(xbal.emitter_tail) v(xbal.bias_cc) v(xbal.chain) v(xbal.emitter_sink)

.control
setplot new
set store = $curplot

* Return loss, 13 to 21 GHz in 1 GHz steps
echo "bal: input return loss"
ac lin 9 13g 21g
let gamma = 2*v(rfin)/v(source) - 1
let rl = -20*log10(mag(gamma))
let rl_db_13 = rl[0]
let rl_db_17 = rl[4]
let rl_db_21 = rl[8]
let rl_db = vecmin(rl)
print rl_db_13 rl_db_17 rl_db_21 rl_db

* Output impedance of each side at 2f, loaded by the limiter
echo "bal: output impedance, 26 to 42 GHz"
alter @vsig[acmag] = 0
alter @iprobep[acmag] = 1
ac lin 5 26g 42g
let zp = v(balp)
set zplot = $curplot
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac lin 5 26g 42g
let zn = v(baln)
let zp = {$zplot}.zp
let zout_p_ohm_26 = mag(zp[0])
let zout_n_ohm_26 = mag(zn[0])
let zout_p_ohm_42 = mag(zp[4])
let zout_n_ohm_42 = mag(zn[4])
let zout_mismatch_ohm = vecmax(mag(zp - zn))
print zout_p_ohm_26 zout_n_ohm_26 zout_p_ohm_42 zout_n_ohm_42 zout_mismatch_ohm
alter @iproben[acmag] = 0

* Tones: settle 2 ns, then a 1 ns window holding whole cycles
setplot $store
foreach group master ce cascode follower follower_tail cc cc_tail chain_top chain sink
  let vce_min_$group = 9
  let vce_max_$group = -9
end
foreach ghz 13 17 21
  echo "bal: transient at $ghz GHz"

  * Start each tone from a fresh circuit, because a second transient failed its first step at fast_cold
  reset
  let fin = $ghz*1e9
  alter @vsig[sin] = [ 0 0.2 $&fin ]
  tran 0.5p 3n 1.99n 0.5p

  * Take the least and most Vce of each device group over the run
  let vce_master = v(ibal) - v(xbal.emaster)
  let vce_ce = v(xbal.collector_ce) - v(xbal.emitter_ce)
  let vce_cascode = v(xbal.collector_cascode) - v(xbal.collector_ce)
  let vce_follower = v(xbal.collector_follower) - v(baln)
  let vce_follower_tail = v(xbal.drop_follower) - v(xbal.emitter_follower)
  let vce_cc = v(xbal.collector_cc) - v(balp)
  let vce_cc_tail = v(balp) - v(xbal.emitter_tail)
  let vce_chain_top = v(vcc_bal) - v(xbal.base_cascode)
  let vce_chain = v(xbal.bias_cc) - v(xbal.chain)
  let vce_sink = v(xbal.chain) - v(xbal.emitter_sink)
  foreach group master ce cascode follower follower_tail cc cc_tail chain_top chain sink
    let low = vecmin(vce_$group)
    let high = vecmax(vce_$group)
    let prior_low = {$store}.vce_min_$group
    let prior_high = {$store}.vce_max_$group
    if low < prior_low
      let {$store}.vce_min_$group = low
    end
    if high > prior_high
      let {$store}.vce_max_$group = high
    end
  end

  * Project the last 1 ns on f and 2f. Data are kept from 1.99 ns, because ngspice saves its
  * first point a little after the start time.
  linearize v(balp) v(baln) v(xlim.bp) v(xlim.bn) i(vbal)
  let last = length(time) - 2
  let first = last - 1999
  let t = time[first,last]
  let w = 2*pi*$ghz*1e9
  let p = v(balp)[first,last]
  let n = v(baln)[first,last]
  let base = v(xlim.bp)[first,last] - v(xlim.bn)[first,last]
  let zp = 2*mean(p*cos(w*t)) - j(2*mean(p*sin(w*t)))
  let zn = 2*mean(n*cos(w*t)) - j(2*mean(n*sin(w*t)))
  let zb = 2*mean(base*cos(w*t)) - j(2*mean(base*sin(w*t)))
  let zb2 = 2*mean(base*cos(2*w*t)) - j(2*mean(base*sin(2*w*t)))
  let drive_mv_$ghz = 1000*mag(zb)
  let base_2f_dbc_$ghz = 20*log10(mag(zb2)/mag(zb))
  let outp_mv_$ghz = 1000*mag(zp)
  let outn_mv_$ghz = 1000*mag(zn)
  let imb_db_$ghz = 20*log10(mag(zp)/mag(zn))
  let phase_err_deg_$ghz = ph(-zp/zn)*180/pi
  let bal_mw_$ghz = -1000*supply*mean(i(vbal)[first,last])
  print drive_mv_$ghz base_2f_dbc_$ghz outp_mv_$ghz outn_mv_$ghz imb_db_$ghz phase_err_deg_$ghz bal_mw_$ghz
end

* Print the Vce range of each group over the three tones
setplot $store
foreach group master ce cascode follower follower_tail cc cc_tail chain_top chain sink
  print vce_min_$group vce_max_$group
end
.endc

.end
