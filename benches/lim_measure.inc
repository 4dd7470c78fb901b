* Measurement of the limiter testbenches: input, output swing, output common mode at 2f, current and Vce
.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "limiter: transient at $&fin_ghz GHz"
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
