Limiter into the real squarer, which the stand-in of the limiter testbench must match
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_lim.spice
.include ../cells/cedrim_sq.spice
.option warn=1 maxwarns=1000
.param vdd=3.3 fin=17e9 vdiff=0.25
.csparam f1={fin}


* Supplies and bias
vlim vcc 0 {vdd}
vbias vcc_bias 0 {vdd}
xref vcc_bias 0 vcc_bias ibias isq vcc_bias cedrim_ref

* Differential tone from 50 ohm a side
vsp srcp 0 dc 0 sin(0 {0.5*vdiff} {fin})
vsn srcn 0 dc 0 sin(0 {-0.5*vdiff} {fin})
rsp srcp inp 50
rsn srcn inn 50

* Limiter with its two coils and the real squarer, its coil and a 100 ohm load
xlim vcc 0 inp inn outp outn loadp loadn ibias cedrim_lim
xcoilp loadp vcc coil l=700p fq=17g
xcoiln loadn vcc coil l=700p fq=17g
xsq vcc 0 outp outn sqp sqn sqtap isq cedrim_sq
xcoil_sq sqp sqtap sqn coil_ct l=100p fq=34g k=0.6
rsqload sqp sqn 100

.save v(inp) v(inn) v(outp) v(outn) i(vlim) v(xlim.cp) v(xlim.cn) v(xlim.e)

.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "lim_real: transient at $&fin_ghz GHz"
tran 0.25p 5n 4n 0.25p
linearize
let last = length(time) - 2

* Project the input, output and output common mode on the tone and its second harmonic
let ind = v(inp) - v(inn)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2
foreach h 1 2
  let cs = cos(2*pi*$h*f1*time)
  let sn = sin(2*pi*$h*f1*time)
  foreach sig ind outd outc
    let wave = $sig
    let z_$sig$h = 2*mean(wave[0,last]*cs[0,last]) - 2*j(mean(wave[0,last]*sn[0,last]))
  end
end

* Convert to mV peak and mA
let lim_in_mv = 1000*mag(z_ind1)
let lim_out_mv = 1000*mag(z_outd1)
let lim_cm_2f_mv = 1000*mag(z_outc2)
let lim_ma = -1000*mean(i(vlim)[0,last])
let pair_vce_min = vecmin(v(xlim.cp) - v(xlim.e))
let cascode_vce_max = vecmax(v(outp) - v(xlim.cp))

echo "lim_in_mv = $&lim_in_mv"
echo "lim_out_mv = $&lim_out_mv"
echo "lim_cm_2f_mv = $&lim_cm_2f_mv"
echo "lim_ma = $&lim_ma"
echo "pair_vce_min = $&pair_vce_min"
echo "cascode_vce_max = $&cascode_vce_max"
.endc
.end
