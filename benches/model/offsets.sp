Operating point of the limiter and squarer
.include ../blocks/kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../../cells/cedrim_sq.spice
.include ../../cells/cedrim_buf.spice
.include ../squarer_input.spice
.param vdd=3.3 fin=17e9
.param rdrive=15
.option warn=1 maxwarns=1000 noinit
.option klu

* Limiter and squarer on their own supplies, bias and buffer on a third
vlim vcc_lim 0 {vdd}
vsq vcc_sq 0 {vdd}
vrest vcc 0 {vdd}
xref vcc 0 vcc ilim isq ibuf cedrim_ref

* Inputs held at 0 V through rdrive
rdrivep inp 0 {rdrive}
rdriven inn 0 {rdrive}

* Limiter with its coils
xlim vcc_lim 0 inp inn lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc_lim coil l=700p fq=17g
xcoil_limn lim_loadn vcc_lim coil l=700p fq=17g

* Squarer with its centre-tapped coil
xsq vcc_sq 0 lim_p lim_n sq_p sq_n sq_tap isq cedrim_sq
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

.save v(xsq.qep) v(xsq.qen) v(xlim.cp) v(xlim.cn) v(xsq.elp1) v(xsq.eln1) v(xsq.tail)
.save i(vlim) i(vsq)

.control
* Settle in a transient, because a failed op turns silently into a transient one
echo "offsets: 3 ns transient"
tran 1p 3n
linearize

* Average the last 0.5 ns
let window = (time ge 2.4995e-9) * (time lt 2.9995e-9)
define average(wave) mean(wave*window)/mean(window)

let qe_mv = 1000*average(v(xsq.qep) - v(xsq.qen))
let cascode_mv = 1000*average(v(xlim.cp) - v(xlim.cn))
let degeneration_v = average((v(xsq.elp1) + v(xsq.eln1))/2 - v(xsq.tail))
let lim_supply_ma = -1000*average(i(vlim))
let sq_supply_ma = -1000*average(i(vsq))

* Print the figures
foreach figure qe_mv cascode_mv degeneration_v lim_supply_ma sq_supply_ma
  let value = $figure
  echo "$figure = $&value"
end
.endc
.end
