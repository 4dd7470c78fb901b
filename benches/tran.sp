Cedrim at one input tone
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_bal.spice
.include ../cells/cedrim_lim.spice
.include ../cells/cedrim_sq.spice
.include ../cells/cedrim_buf.spice
.include ../cells/cedrim.spice
.param vdd=3.3 fin=17e9
.option warn=1 maxwarns=1000

* Supply of the doubler alone
vdut vcc 0 {vdd}

* Tone of -10 dBm available from 50 ohm
vsrc source 0 sin(0 0.2 {fin})
rsource source rfin 50

xdut vcc 0 rfin outp outn cedrim

* Load of 100 ohm differential and the next doubler's limiter
rload outp outn 100
vnext vccnext 0 {vdd}
xrefnext vccnext 0 vccnext inext isqnext vccnext cedrim_ref
xnext vccnext 0 outp outn nextp nextn nextloadp nextloadn inext cedrim_lim
xcoil_nextp nextloadp vccnext coil l=700p fq=17g
xcoil_nextn nextloadn vccnext coil l=700p fq=17g

* The next limiter's own load, so that its cascodes see their real swing
xsqnext vccnext 0 nextp nextn sqnextp sqnextn sqnexttap isqnext cedrim_sq
xcoil_sqnext sqnextp sqnexttap sqnextn coil_ct l=130p fq=34g k=0.6

.save v(outp) v(outn) v(vcc) i(vdut) v(xdut.bal_p) v(xdut.bal_n)
.save v(xdut.sq_p) v(xdut.sq_n) v(xdut.xsq.qep) v(xdut.xsq.qen) v(xdut.xsq.elp1) v(xdut.xsq.eln1)

.control
* Settle 4 ns, keep the last 1 ns and a margin
tran 0.25p 5n 3.99n 0.25p
set wr_singlescale
set wr_vecnames

* Vce of the squarer's quad and lower pair
let vce_quad1 = v(xdut.sq_p) - v(xdut.xsq.qep)
let vce_quad2 = v(xdut.sq_n) - v(xdut.xsq.qep)
let vce_quad3 = v(xdut.sq_p) - v(xdut.xsq.qen)
let vce_quad4 = v(xdut.sq_n) - v(xdut.xsq.qen)
let vce_lower_p = v(xdut.xsq.qep) - v(xdut.xsq.elp1)
let vce_lower_n = v(xdut.xsq.qen) - v(xdut.xsq.eln1)
wrdata tran.dat v(outp) v(outn) v(vcc) i(vdut) v(xdut.bal_p) v(xdut.bal_n) vce_quad1 vce_quad2 vce_quad3 vce_quad4 vce_lower_p vce_lower_n
.endc
.end
