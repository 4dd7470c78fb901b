Reference output currents
.include blocks/kit_tt.spice
.include ../cells/cedrim_ref.spice
.param vdd=3.3
.option warn=1 maxwarns=1000

* Supply, and each output into a block's master (one unit over 0.5 kohm of rppd)
vcc vcc 0 pwl(0 0 1n {vdd})
xref vcc 0 ibal ilim isq ibuf cedrim_ref
vsbal ibal mbal 0
vslim ilim mlim 0
vssq isq msq 0
vsbuf ibuf mbuf 0
xmbal mbal mbal ebal 0 npn13G2 Nx=1
xmlim mlim mlim elim 0 npn13G2 Nx=1
xmsq msq msq esq 0 npn13G2 Nx=1
xmbuf mbuf mbuf ebuf 0 npn13G2 Nx=1
xrbal ebal 0 0 rppd w=2u l=4u
xrlim elim 0 0 rppd w=2u l=4u
xrsq esq 0 0 rppd w=2u l=4u
xrbuf ebuf 0 0 rppd w=2u l=4u

* Start the core with a kick, so that every sample measures a running reference
ikick 0 xref.base pulse(0 100u 1n 1n 1n 20n 1)

.save i(vsbal) i(vslim) i(vssq) i(vsbuf)

.control
tran 0.5n 400n 0 1n
meas tran ibal avg i(vsbal) from=300n to=400n
meas tran ilim avg i(vslim) from=300n to=400n
meas tran isq avg i(vssq) from=300n to=400n
meas tran ibuf avg i(vsbuf) from=300n to=400n

* Print each output and the least of them, in uA
let ibal_ua = ibal*1e6
let ilim_ua = ilim*1e6
let isq_ua = isq*1e6
let ibuf_ua = ibuf*1e6
let iout_min_ua = min(ibal_ua, min(ilim_ua, min(isq_ua, ibuf_ua)))
echo "ibal_ua = $&ibal_ua"
echo "ilim_ua = $&ilim_ua"
echo "isq_ua = $&isq_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "iout_min_ua = $&iout_min_ua"
.endc
.end
