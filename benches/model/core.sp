Limiter driving the squarer and buffer
.include ../blocks/kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.include ../../cells/cedrim_buf.spice
.include ../squarer_input.spice
.param vdd=3.3 fin=17e9
.param vdrive=0.22 rdrive=15
.csparam f1={fin}
.option warn=1 maxwarns=1000 noinit
.option klu

* Supply and bias
vsupply vcc 0 {vdd}
xref vcc 0 vcc ilim isq ibuf cedrim_ref

* Differential drive, rdrive a side
vdrivep drivep 0 sin(0 {vdrive/2} {fin})
vdriven driven 0 sin(0 {-vdrive/2} {fin})
rdrivep drivep inp {rdrive}
rdriven driven inn {rdrive}

* Limiter with its coils
xlim vcc 0 inp inn lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g

* Squarer with its centre-tapped coil
xsq vcc 0 lim_p lim_n sq_p sq_n sq_tap isq cedrim_sq
xcoil_sq sq_p sq_tap sq_n coil_ct l=100p fq=34g k=0.6

* Output buffer
xbuf vcc 0 sq_p sq_n outp outn buf_loadp buf_loadn ibuf cedrim_buf
xcoil_buf buf_loadp vcc buf_loadn coil_ct l=80p fq=34g k=0.6

* Load of 100 ohm differential and the next doubler's limiter
rload outp outn 100
vnext vccnext 0 {vdd}
xrefnext vccnext 0 vccnext inext vccnext vccnext cedrim_ref
xnext vccnext 0 outp outn nextp nextn nextloadp nextloadn inext cedrim_lim
xcoil_nextp nextloadp vccnext coil l=700p fq=17g
xcoil_nextn nextloadn vccnext coil l=700p fq=17g
xsqnext nextp nextn 0 squarer_input

.save v(xlim.bp) v(xlim.bn) v(lim_p) v(lim_n) v(xsq.lop) v(xsq.lon) v(xsq.rfp) v(xsq.rfn)
.save v(sq_p) v(sq_n) v(outp) v(outn)

.control
* Settle 3 ns and keep the last 1 ns on a uniform grid
let fin_ghz = f1/1e9
echo "core: transient at $&fin_ghz GHz"
tran 0.5p 4n 2.99n 0.5p
linearize

* Select 3 ns to 4 ns, a whole number of cycles of every integer-GHz tone
let window = (time ge 2.99975e-9) * (time lt 3.99975e-9)
let samples = mean(window)*length(window)
if abs(samples - 2000) > 0.5
  echo "core: the window holds $&samples samples instead of 2000"
  quit 1
end

* Project on harmonic k, with phases from t = 0
define in_phase(wave, k) 2*mean(wave*window*cos(2*pi*k*f1*time))/mean(window)
define quadrature(wave, k) -2*mean(wave*window*sin(2*pi*k*f1*time))/mean(window)

let base_d = v(xlim.bp) - v(xlim.bn)
let lim_d = v(lim_p) - v(lim_n)
let lo_d = v(xsq.lop) - v(xsq.lon)
let rf_d = v(xsq.rfp) - v(xsq.rfn)
let sq_d = v(sq_p) - v(sq_n)
let buf_d = v(outp) - v(outn)

* Print every differential node at f, 2f and 3f
foreach signal base_d lim_d lo_d rf_d sq_d buf_d
  foreach k 1 2 3
    let part_re = in_phase($signal, $k)
    let part_im = quadrature($signal, $k)
    echo "{$signal}{$k}_re = $&part_re"
    echo "{$signal}{$k}_im = $&part_im"
  end
end
.endc
.end
