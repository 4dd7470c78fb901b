* Cedrim reference testbench

.include kit_tt.spice
.include ../../cells/cedrim_ref.spice
.option warn=1

* Supply ramp
.param vdd=3.3 ramp=1n
vcc vcc 0 pwl(0 0 {ramp} {vdd})

* Reference into four block masters
xref vcc 0 ibal ilim isq ibuf cedrim_ref
vsbal ibal mbal 0
vslim ilim mlim 0
vssq isq msq 0
xmbal mbal mbal ebal 0 npn13G2 Nx=1
xmlim mlim mlim elim 0 npn13G2 Nx=1
xmsq msq msq esq 0 npn13G2 Nx=1
xmbuf mbuf mbuf ebuf 0 npn13G2 Nx=1
xrbal ebal 0 0 rppd w=2u l=8u
xrlim elim 0 0 rppd w=2u l=8u
xrsq esq 0 0 rppd w=2u l=8u
xrbuf ebuf 0 0 rppd w=2u l=8u

* Offset on the ibuf pin: 0.7 V until 1.2 us after the ramp, then a ramp to 2.0 V
vsbuf ibuf mbuf pwl(0 -0.33 {ramp+1.2u} -0.33 {ramp+1.8u} 0.97)

* Kick into the core for the forced-start runs, off until altered
ikick 0 xref.base pulse(0 0 {ramp} 1n 1n 20n 1)

.save i(vcc) i(vsbal) i(vslim) i(vssq) i(vsbuf) v(ibuf)
.save @n.xref.xstart.nsg13_hv_nmos[ids] @n.xref.xmpull.nsg13_hv_pmos[ids]
.save @n.xref.xmsense.nsg13_hv_pmos[ids] @n.xref.xm4.nsg13_hv_pmos[ids]
.save @q.xref.xq1a.qnpn13g2[ic] @q.xref.xq1b.qnpn13g2[ic] @q.xref.xq1c.qnpn13g2[ic] @q.xref.xq1d.qnpn13g2[ic]

.control
* Read the ramp back from the source and set the windows after it
let pwl = @vcc[pwl]
let tramp = pwl[2]
let tstop = tramp + 2.001u
let tfirst = tramp + 1.001u
let tlow = tramp + 1u
let tlow_end = tramp + 1.1u
let tend = tramp + 1.9u
let tstep = tramp/10 + 0.1n
let tmax = tramp/500 + 2n
set tstop = "$&tstop"
set tfirst = "$&tfirst"
set tlow = "$&tlow"
set tlow_end = "$&tlow_end"
set tend = "$&tend"
set tstep = "$&tstep"
set tmax = "$&tmax"
set tramp = "$&tramp"

* Start up from the supply ramp
echo "startup: $tramp s ramp"
tran $tstep $tstop 0 $tmax
let icc = -i(vcc)
let core = @q.xref.xq1a.qnpn13g2[ic] + @q.xref.xq1b.qnpn13g2[ic] + @q.xref.xq1c.qnpn13g2[ic] + @q.xref.xq1d.qnpn13g2[ic] + abs(@n.xref.xm4.nsg13_hv_pmos[ids])
let inject = abs(@n.xref.xstart.nsg13_hv_nmos[ids])
let branch = inject + abs(@n.xref.xmpull.nsg13_hv_pmos[ids]) + abs(@n.xref.xmsense.nsg13_hv_pmos[ids])
meas tran icc_min min icc from=$tfirst to=$tstop
meas tran core_end avg core from=$tend to=$tstop
meas tran inject_end avg inject from=$tend to=$tstop
meas tran branch_end avg branch from=$tend to=$tstop
let icc_ma = icc_min*1e3
let startup_share = branch_end/core_end
let inject_share = inject_end/core_end
print icc_ma startup_share inject_share
set icc_start = "$&icc_min"

* Force the start with a kick into the core
echo "forced start: 100 uA kick"
alter @ikick[pulse] = [ 0 100u $tramp 1n 1n 20n 1 ]
tran $tstep $tstop 0 $tmax
let icc = -i(vcc)
meas tran icc_forced min icc from=$tfirst to=$tstop
meas tran ibal_avg avg i(vsbal) from=$tlow to=$tlow_end
meas tran ilim_avg avg i(vslim) from=$tlow to=$tlow_end
meas tran isq_avg avg i(vssq) from=$tlow to=$tlow_end
meas tran ibuf_avg avg i(vsbuf) from=$tlow to=$tlow_end
meas tran icc_avg avg icc from=$tlow to=$tlow_end
meas tran pin_low avg v(ibuf) from=$tlow to=$tlow_end
meas tran ibuf_high avg i(vsbuf) from=$tend to=$tstop
meas tran pin_high avg v(ibuf) from=$tend to=$tstop
let icc_forced_ma = icc_forced*1e3
let icc_ratio = $icc_start/icc_forced
print icc_forced_ma icc_ratio

echo "outputs after the forced start"
let ibal_ua = ibal_avg*1e6
let ilim_ua = ilim_avg*1e6
let isq_ua = isq_avg*1e6
let ibuf_ua = ibuf_avg*1e6
let supply_ma = icc_avg*1e3
print ibal_ua ilim_ua isq_ua ibuf_ua supply_ma

echo "ibuf against its pin voltage"
let pin_step_pct = 100*(ibuf_high-ibuf_avg)/ibuf_avg
print pin_low pin_high pin_step_pct

.endc

.end
