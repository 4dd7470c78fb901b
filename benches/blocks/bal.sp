* Cedrim balun testbench

.include kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_bal.spice
.option warn=1

.param vdd=3.3

* Supply, and bias from the reference
vcc vcc 0 {vdd}
xref vcc 0 ibias vcc vcc vcc cedrim_ref

* 50 ohm source, -10 dBm into a matched input
vsig source 0 dc 0 sin(0 0.2 13e9) ac 1
rsource source rfin 50

* Balun with its peaking coil
xbal vcc 0 rfin outp outn loadn ibias cedrim_bal
xl loadn vcc coil l=550p fq=21g

* Limiter input stand-in on each side
cstandp outp 0 60f
rstandp outp acgndp 1.5k
cacp acgndp 0 100p
cstandn outn 0 60f
rstandn outn acgndn 1.5k
cacn acgndn 0 100p

.save v(outp) v(outn) v(rfin) v(source) i(vcc)

.control
* Return loss, 13 to 21 GHz in 1 GHz steps
echo "ac: input return loss"
ac lin 9 13g 21g
let gamma = 2*v(rfin)/v(source) - 1
let rl = -20*log10(mag(gamma))
let rl_db_13 = rl[0]
let rl_db_17 = rl[4]
let rl_db_21 = rl[8]
let rl_db = vecmin(rl)
print rl_db_13 rl_db_17 rl_db_21 rl_db

* Tones: settle 3 ns, then a 1 ns window holding whole cycles
foreach ghz 13 17 21
  echo "tran: $ghz GHz"
  let fin = $ghz*1e9
  alter @vsig[sin] = [ 0 0.2 $&fin ]
  tran 0.25p 4n 3n 0.25p
  linearize v(outp) v(outn) i(vcc)
  let last = length(time) - 2
  let icc_ma_$ghz = -1000*mean(i(vcc)[0,last])
  let t = time[0,last]
  let p = v(outp)[0,last]
  let n = v(outn)[0,last]
  let d = p - n
  let w = 2*pi*$ghz*1e9
  let zp = 2*mean(p*cos(w*t)) - j(2*mean(p*sin(w*t)))
  let zn = 2*mean(n*cos(w*t)) - j(2*mean(n*sin(w*t)))
  let zd = 2*mean(d*cos(w*t)) - j(2*mean(d*sin(w*t)))
  let z2 = 2*mean(d*cos(2*w*t)) - j(2*mean(d*sin(2*w*t)))
  let vdiff_mv_$ghz = 1000*mag(zd)
  let outp_mv_$ghz = 1000*mag(zp)
  let outn_mv_$ghz = 1000*mag(zn)
  let imb_db_$ghz = 20*log10(mag(zp)/mag(zn))
  let phase_err_deg_$ghz = ph(-zp/zn)*180/pi
  let h2_dbc_$ghz = 20*log10(mag(z2)/mag(zd))
  print vdiff_mv_$ghz outp_mv_$ghz outn_mv_$ghz imb_db_$ghz phase_err_deg_$ghz h2_dbc_$ghz icc_ma_$ghz
end
.endc

.end
