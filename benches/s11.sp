Cedrim input return loss
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_bal.spice
.include ../cells/cedrim_lim.spice
.include ../cells/cedrim_sq.spice
.include ../cells/cedrim_buf.spice
.include ../cells/cedrim.spice
.include squarer_input.spice
.param vdd=3.3
.option warn=1 maxwarns=1000

vdut vcc 0 {vdd}

* Port of 50 ohm, so that s11 = 2 v(rfin) - 1
vport source 0 dc 0 ac 1
rport source rfin 50

xdut vcc 0 rfin outp outn cedrim

* Load as in the tran bench
rload outp outn 100
vnext vccnext 0 {vdd}
xrefnext vccnext 0 vccnext inext vccnext vccnext cedrim_ref
xnext vccnext 0 outp outn nextp nextn nextloadp nextloadn inext cedrim_lim
xcoil_nextp nextloadp vccnext coil l=700p fq=17g
xcoil_nextn nextloadn vccnext coil l=700p fq=17g

* The next limiter's own load, the stand-in of the squarer's input that the tran bench uses
xsqnext nextp nextn 0 squarer_input

.control
ac lin 81 13g 21g
let return_loss = -db(2*v(rfin) - 1)
let rl_db = vecmin(return_loss)
print rl_db
.endc
.end
