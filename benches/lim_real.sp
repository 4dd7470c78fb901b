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

.include lim_measure.inc
.end
