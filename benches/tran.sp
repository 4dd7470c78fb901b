Cedrim at one input tone
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_bal.spice
.include ../cells/cedrim_lim.spice
.include ../cells/cedrim_sq.spice
.include ../cells/cedrim_buf.spice
.include ../cells/cedrim.spice
.include squarer_input.spice
.param vdd=3.3 fin=17e9 pin=-10
.option warn=1 maxwarns=100000
* The KLU solver factors the extracted netlist 2.3 times faster than the default one. Over the whole signoff
* run of 2026-12-20 (558 figures) it agreed with the default solver within 0.001 dB.
.option klu

* Supply of the doubler alone
vdut vcc 0 {vdd}

* Tone of pin dBm available from 50 ohm, -10 dBm unless swept
vsrc source 0 sin(0 {0.2*pwr(10, (pin+10)/20)} {fin})
rsource source rfin 50

xdut vcc 0 rfin outp outn cedrim

* Load of 100 ohm differential and the next doubler's limiter
rload outp outn 100
vnext vccnext 0 {vdd}
xrefnext vccnext 0 vccnext inext vccnext vccnext cedrim_ref
xnext vccnext 0 outp outn nextp nextn nextloadp nextloadn inext cedrim_lim
xcoil_nextp nextloadp vccnext coil l=700p fq=17g
xcoil_nextn nextloadn vccnext coil l=700p fq=17g

* The next limiter's own load, so that its cascodes see their real swing. A stand-in of the squarer's
* input in kit passives keeps that swing within 3.2% of the drawn squarer's and leaves a second
* extracted squarer out of every run.
xsqnext nextp nextn 0 squarer_input

.save v(outp) v(outn) v(vcc) i(vdut) v(xdut.bal_p) v(xdut.bal_n)

* Nodes of the Vce groups
.save v(xdut.xbal.collector_ce) v(xdut.xbal.emitter_ce) v(xdut.xbal.collector_cascode)
.save v(xdut.xbal.collector_follower) v(xdut.xbal.collector_cc)
.save v(xdut.xbal.drop_follower) v(xdut.xbal.emitter_follower) v(xdut.xbal.emitter_tail)
.save v(xdut.lim_p) v(xdut.lim_n) v(xdut.xlim.cp) v(xdut.xlim.cn) v(xdut.xlim.e) v(xdut.xlim.et1)
.save v(xdut.sq_p) v(xdut.sq_n) v(xdut.xsq.qep) v(xdut.xsq.qen) v(xdut.xsq.elp1) v(xdut.xsq.eln1)
.save v(xdut.xbuf.cascodep) v(xdut.xbuf.cascoden) v(xdut.xbuf.collectorp) v(xdut.xbuf.collectorn)
.save v(xdut.xbuf.emitterp) v(xdut.xbuf.emittern) v(xdut.xbuf.tailcollectorp) v(xdut.xbuf.tailcollectorn)
.save v(xdut.xbuf.tailp) v(xdut.xbuf.tailn)
.save v(nextp) v(nextn) v(xnext.cp) v(xnext.cn) v(xnext.e)

.control
* Settle 3 ns, keep the last 1 ns and a margin.
* A 0.5 ps step moved no figure by more than 0.2 dB against 0.25 ps and 4 ns of settling, at half the time.
tran 0.5p 4n 2.99n 0.5p
set wr_singlescale
set wr_vecnames

* Balun: CE, its cascode and the two followers, then the follower tails
let vce_balun_1 = v(xdut.xbal.collector_ce) - v(xdut.xbal.emitter_ce)
let vce_balun_2 = v(xdut.xbal.collector_cascode) - v(xdut.xbal.collector_ce)
let vce_balun_3 = v(xdut.xbal.collector_follower) - v(xdut.bal_n)
let vce_balun_4 = v(xdut.xbal.collector_cc) - v(xdut.bal_p)
let vce_balun_tail_1 = v(xdut.xbal.drop_follower) - v(xdut.xbal.emitter_follower)
let vce_balun_tail_2 = v(xdut.bal_p) - v(xdut.xbal.emitter_tail)

* Limiter: pair and cascodes, then the tail
let vce_limiter_1 = v(xdut.xlim.cp) - v(xdut.xlim.e)
let vce_limiter_2 = v(xdut.xlim.cn) - v(xdut.xlim.e)
let vce_limiter_3 = v(xdut.lim_p) - v(xdut.xlim.cp)
let vce_limiter_4 = v(xdut.lim_n) - v(xdut.xlim.cn)
let vce_limiter_tail = v(xdut.xlim.e) - v(xdut.xlim.et1)

* Squarer: quad and lower pair
let vce_quad_1 = v(xdut.sq_p) - v(xdut.xsq.qep)
let vce_quad_2 = v(xdut.sq_n) - v(xdut.xsq.qep)
let vce_quad_3 = v(xdut.sq_p) - v(xdut.xsq.qen)
let vce_quad_4 = v(xdut.sq_n) - v(xdut.xsq.qen)
let vce_lower_pair_1 = v(xdut.xsq.qep) - v(xdut.xsq.elp1)
let vce_lower_pair_2 = v(xdut.xsq.qen) - v(xdut.xsq.eln1)

* Buffer: pair and cascodes, then the tails
let vce_buffer_1 = v(xdut.xbuf.collectorp) - v(xdut.xbuf.emitterp)
let vce_buffer_2 = v(xdut.xbuf.collectorn) - v(xdut.xbuf.emittern)
let vce_buffer_3 = v(xdut.xbuf.cascodep) - v(xdut.xbuf.collectorp)
let vce_buffer_4 = v(xdut.xbuf.cascoden) - v(xdut.xbuf.collectorn)
let vce_buffer_tail_1 = v(xdut.xbuf.tailcollectorp) - v(xdut.xbuf.tailp)
let vce_buffer_tail_2 = v(xdut.xbuf.tailcollectorn) - v(xdut.xbuf.tailn)

* Next doubler's limiter: pair and cascodes, which the output drives
let vce_next_limiter_1 = v(xnext.cp) - v(xnext.e)
let vce_next_limiter_2 = v(xnext.cn) - v(xnext.e)
let vce_next_limiter_3 = v(nextp) - v(xnext.cp)
let vce_next_limiter_4 = v(nextn) - v(xnext.cn)

wrdata tran.dat v(outp) v(outn) v(vcc) i(vdut) v(xdut.bal_p) v(xdut.bal_n) vce_balun_1 vce_balun_2 vce_balun_3 vce_balun_4 vce_balun_tail_1 vce_balun_tail_2 vce_limiter_1 vce_limiter_2 vce_limiter_3 vce_limiter_4 vce_limiter_tail vce_quad_1 vce_quad_2 vce_quad_3 vce_quad_4 vce_lower_pair_1 vce_lower_pair_2 vce_buffer_1 vce_buffer_2 vce_buffer_3 vce_buffer_4 vce_buffer_tail_1 vce_buffer_tail_2 vce_next_limiter_1 vce_next_limiter_2 vce_next_limiter_3 vce_next_limiter_4
.endc
.end
