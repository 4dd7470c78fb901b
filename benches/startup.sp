Cedrim start-up from a supply ramp
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_bal.spice
.include ../cells/cedrim_lim.spice
.include ../cells/cedrim_sq.spice
.include ../cells/cedrim_buf.spice
.include ../cells/cedrim.spice
.param vdd=3.3 tramp=1e-9
.option warn=1 maxwarns=100000

* Supply ramped from zero
vdut vcc 0 pwl(0 0 {tramp} {vdd})

* Input terminated, outputs loaded
rsource rfin 0 50
xdut vcc 0 rfin outp outn cedrim
rload outp outn 100

* Kick into the reference core, off unless altered
ikick 0 xdut.xref.base pulse(0 0 {tramp} 1n 1n 20n 1)

.save i(vdut) v(vcc) v(xdut.sq_p) v(xdut.sq_n) v(xdut.xsq.qep) v(xdut.xsq.qen) v(xdut.xsq.elp1) v(xdut.xsq.eln1)
.save @n.xdut.xref.xstart.nsg13_hv_nmos[ids] @n.xdut.xref.xmpull.nsg13_hv_pmos[ids] @n.xdut.xref.xmsense.nsg13_hv_pmos[ids]
.save @n.xdut.xref.xm4.nsg13_hv_pmos[ids] @q.xdut.xref.xq1a.qnpn13g2[ic] @q.xdut.xref.xq1b.qnpn13g2[ic] @q.xdut.xref.xq1c.qnpn13g2[ic] @q.xdut.xref.xq1d.qnpn13g2[ic]

.control
* Read the ramp back and set the run after it.
* A 0.5 ns step limit after a short ramp, because with 2 ns the ramped run stopped on "timestep too small"
* in the reference's level shift at fast_hot while the core came up.
let ramp = @vdut[pwl]
let tstop = ramp[2] + 2.001u
let tstep = ramp[2]/10 + 0.1n
let tmax = ramp[2]/500 + 0.5n
set tstop = "$&tstop"
set tstep = "$&tstep"
set tmax = "$&tmax"
let tkick = ramp[2]
set tkick = "$&tkick"
set wr_singlescale
set wr_vecnames

* Force the start with a kick
alter @ikick[pulse] = [ 0 100u $tkick 1n 1n 20n 1 ]
tran $tstep $tstop 0 $tmax
wrdata forced.dat i(vdut)

* Start from the ramp alone
alter @ikick[pulse] = [ 0 0 $tkick 1n 1n 20n 1 ]
echo "startup: ramped run"
tran $tstep $tstop 0 $tmax
let start = abs(@n.xdut.xref.xstart.nsg13_hv_nmos[ids]) + abs(@n.xdut.xref.xmpull.nsg13_hv_pmos[ids]) + abs(@n.xdut.xref.xmsense.nsg13_hv_pmos[ids])
let core = @q.xdut.xref.xq1a.qnpn13g2[ic] + @q.xdut.xref.xq1b.qnpn13g2[ic] + @q.xdut.xref.xq1c.qnpn13g2[ic] + @q.xdut.xref.xq1d.qnpn13g2[ic] + abs(@n.xdut.xref.xm4.nsg13_hv_pmos[ids])
let vce_quad_p = v(xdut.sq_p) - v(xdut.xsq.qep)
let vce_quad_n = v(xdut.sq_n) - v(xdut.xsq.qen)
let vce_lower_p = v(xdut.xsq.qep) - v(xdut.xsq.elp1)
let vce_lower_n = v(xdut.xsq.qen) - v(xdut.xsq.eln1)
wrdata ramp.dat v(vcc) i(vdut) start core vce_quad_p vce_quad_n vce_lower_p vce_lower_n
.endc
.end
