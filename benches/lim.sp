Limiter alone, driven from 50 ohm a side and loaded as in the doubler
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_lim.spice
.option warn=1 maxwarns=1000
.param vdd=3.3 fin=17e9 vdiff=0.25
.csparam f1={fin}

.include squarer_input.spice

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

.include lim_measure.inc
.end
