Limiter alone, driven from 50 ohm a side and loaded as in the doubler
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_lim.spice
.option warn=1 maxwarns=1000
.param vdd=3.3 fin=17e9 vdiff=0.25
.csparam f1={fin}

* Squarer input stand-in on kit devices
* The CR and RC port networks are those of cedrim_sq. The quad's bases are 50 fF of cap_cmim to ground,
* and the lower pair's bases are folded into the divider's lower capacitor. Resistors that return to a
* bias node in the squarer return to ground here, which differential drive cannot tell apart.
.subckt squarer_input inp inn gnd
xclop inp lop cap_cmim w=8.9u l=8.9u
xclon inn lon cap_cmim w=8.9u l=8.9u
xrlop lop gnd gnd rppd w=6u l=1.05u
xrlon lon gnd gnd rppd w=6u l=1.05u
* quad bases, 50 fF a side
xcqp lop gnd cap_cmim w=4.8u l=4.8u
xcqn lon gnd cap_cmim w=4.8u l=4.8u
xrrfp inp rfxp gnd rppd w=4u l=2.87u
xrrfn inn rfxn gnd rppd w=4u l=2.87u
xcdivp rfxp rfp cap_cmim w=10u l=10u
xcdivn rfxn rfn cap_cmim w=10u l=10u
* 48 fF of divider and 17 fF of lower-pair base
xcbp rfp gnd cap_cmim w=6.6u l=6.6u
xcbn rfn gnd cap_cmim w=6.6u l=6.6u
xrbp rfp gnd gnd rppd w=1u l=7.6u
xrbn rfn gnd gnd rppd w=1u l=7.6u
.ends squarer_input

* Supplies and bias
vlim vcc 0 {vdd}
vbias vcc_bias 0 {vdd}
xref vcc_bias 0 vcc_bias ibias vcc_bias vcc_bias cedrim_ref

* Differential tone from 50 ohm a side
vsp srcp 0 dc 0 sin(0 {0.5*vdiff} {fin})
vsn srcn 0 dc 0 sin(0 {-0.5*vdiff} {fin})
rsp srcp inp 50
rsn srcn inn 50

* Limiter with its two coils and the squarer's input
xlim vcc 0 inp inn outp outn loadp loadn ibias cedrim_lim
xcoilp loadp vcc coil l=700p fq=17g
xcoiln loadn vcc coil l=700p fq=17g
xsq outp outn 0 squarer_input

.save v(inp) v(inn) v(outp) v(outn) i(vlim) v(xlim.cp) v(xlim.cn) v(xlim.e)

.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "lim: transient at $&fin_ghz GHz"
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
