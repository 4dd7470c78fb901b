Output poles of the limiter, squarer and buffer
.include ../blocks/kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.include ../../cells/cedrim_buf.spice
.include ../squarer_input.spice
.param vdd=3.3 fin=17e9
.param rdrive=15
.csparam f1={fin}
.csparam f3={3*fin}
.option warn=1 maxwarns=1000 noinit

* Chain with its load and bias on its own supplies, inputs held at 0 V through rdrive
.subckt chain lim_p lim_n sq_p sq_n outp outn
vsupply vcc 0 {vdd}
xref vcc 0 vcc ilim isq ibuf cedrim_ref
rdrivep inp 0 {rdrive}
rdriven inn 0 {rdrive}
xlim vcc 0 inp inn lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g
xsq vcc 0 lim_p lim_n sq_p sq_n sq_tap isq cedrim_sq
xcoil_sq sq_p sq_tap sq_n coil_ct l=100p fq=34g k=0.6
xbuf vcc 0 sq_p sq_n outp outn buf_loadp buf_loadn ibuf cedrim_buf
xcoil_buf buf_loadp vcc buf_loadn coil_ct l=80p fq=34g k=0.6
rload outp outn 100
vnext vccnext 0 {vdd}
xrefnext vccnext 0 vccnext inext vccnext vccnext cedrim_ref
xnext vccnext 0 outp outn nextp nextn nextloadp nextloadn inext cedrim_lim
xcoil_nextp nextloadp vccnext coil l=700p fq=17g
xcoil_nextn nextloadn vccnext coil l=700p fq=17g
xsqnext nextp nextn 0 squarer_input
.ends chain

* Test current across the limiter outputs
x1 lim1_p lim1_n sq1_p sq1_n out1_p out1_n chain
ilim lim1_n lim1_p dc 0 ac 1

* Test current across the squarer outputs
x2 lim2_p lim2_n sq2_p sq2_n out2_p out2_n chain
isq sq2_n sq2_p dc 0 ac 1

.control
* Solve at f, 2f and 3f
* The command line gets fin with six digits, so a point may miss k*fin by 5 ppm.
echo "poles: AC at f, 2f and 3f"
ac lin 3 $&f1 $&f3
let harmonic = frequency/f1
if abs(harmonic[0] - 1) + abs(harmonic[1] - 2) + abs(harmonic[2] - 3) > 2e-5
  echo "poles: the analysis missed f, 2f and 3f"
  quit 1
end

let zlim = v(lim1_p) - v(lim1_n)
let zlo = v(x1.xsq.lop) - v(x1.xsq.lon)
let zrf = v(x1.xsq.rfp) - v(x1.xsq.rfn)
let zsq = v(sq2_p) - v(sq2_n)
let zbuf = v(out2_p) - v(out2_n)

* Print each transimpedance at the three points
foreach signal zlim zlo zrf zsq zbuf
  let wave = $signal
  foreach k 1 2 3
    let part_re = real(wave[$k - 1])
    let part_im = imag(wave[$k - 1])
    echo "{$signal}{$k}_re = $&part_re"
    echo "{$signal}{$k}_im = $&part_im"
  end
end
.endc
.end
