Balun driving the limiter
.include ../blocks/kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_bal.spice
.include ../../cells/cedrim_lim.spice
.include ../squarer_input.spice
.param vdd=3.3 fin=17e9
.csparam f1={fin}
.option warn=1 maxwarns=1000 noinit
.option klu

* Supply and bias
vsupply vcc 0 {vdd}
xref vcc 0 ibal ilim vcc vcc cedrim_ref

* Tone of -10 dBm available from 50 ohm
vsrc source 0 sin(0 0.2 {fin})
rsource source rfin 50

* Balun with its coil
xbal vcc 0 rfin bal_p bal_n bal_load ibal cedrim_bal
xcoil_bal bal_load vcc coil l=250p fq=21g

* Limiter with its coils, into the squarer's input
xlim vcc 0 bal_p bal_n lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g
xsqin lim_p lim_n 0 squarer_input

.save v(xlim.bp) v(xlim.bn) v(lim_p) v(lim_n)

.control
* Settle 3 ns and keep the last 1 ns on a uniform grid
let fin_ghz = f1/1e9
echo "front: transient at $&fin_ghz GHz"
tran 0.5p 4n 2.99n 0.5p
linearize

* Select 3 ns to 4 ns, a whole number of cycles of every integer-GHz tone
let window = (time ge 2.99975e-9) * (time lt 3.99975e-9)
let samples = mean(window)*length(window)
if abs(samples - 2000) > 0.5
  echo "front: the window holds $&samples samples instead of 2000"
  quit 1
end

* Project on harmonic k, with phases from t = 0
define in_phase(wave, k) 2*mean(wave*window*cos(2*pi*k*f1*time))/mean(window)
define quadrature(wave, k) -2*mean(wave*window*sin(2*pi*k*f1*time))/mean(window)

let base_p = v(xlim.bp)
let base_n = v(xlim.bn)
let base_d = v(xlim.bp) - v(xlim.bn)
let lim_d = v(lim_p) - v(lim_n)

* Print each base at f
foreach signal base_p base_n
  let part_re = in_phase($signal, 1)
  let part_im = quadrature($signal, 1)
  echo "{$signal}1_re = $&part_re"
  echo "{$signal}1_im = $&part_im"
end

* Print the bases' difference at 2f
let part_re = in_phase(base_d, 2)
let part_im = quadrature(base_d, 2)
echo "base_d2_re = $&part_re"
echo "base_d2_im = $&part_im"

* Print the limiter output at f, 2f and 3f
foreach k 1 2 3
  let part_re = in_phase(lim_d, $k)
  let part_im = quadrature(lim_d, $k)
  echo "lim_d{$k}_re = $&part_re"
  echo "lim_d{$k}_im = $&part_im"
end
.endc
.end
