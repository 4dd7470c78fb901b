Output buffer stability, mu factor from 1 to 200 GHz
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_buf.spice
.option warn=1 maxwarns=1000
.param vdd=3.3

* Power and bias the buffer
vcc vcc 0 {vdd}
xref vcc 0 vcc vcc vcc ibias cedrim_ref

* Place the buffer and its coils
xbuf vcc 0 inp inn outp outn loadp loadn ibias cedrim_buf
xcoil loadp vcc loadn coil_ct l=80p fq=34g k=0.6

* Split each port into its modes, each side carrying the common mode plus or minus half the differential
vdiff1 diff1 0 dc 0 ac 0
vcommon1 common1 0 dc 0 ac 0
ehalfp1 halfp1 common1 diff1 0 0.5
ehalfn1 halfn1 common1 diff1 0 -0.5
vdiff2 diff2 0 dc 0 ac 0
vcommon2 common2 0 dc 0 ac 0
ehalfp2 halfp2 common2 diff2 0 0.5
ehalfn2 halfn2 common2 diff2 0 -0.5

* Terminate with 50 ohm a side, so 100 ohm differential and 25 ohm common mode
rport1p halfp1 inp 50
rport1n halfn1 inn 50
rport2p halfp2 blockp 50
rport2n halfn2 blockn 50
* Block DC at the output, which sits near vcc
cblockp blockp outp 1u
cblockn blockn outn 1u

.control
* Excite each port in each mode, one run at a time.
* With 1 V behind the reference impedance, S11 = 2 V1 - 1 and S21 = 2 V2.
* Each run keeps its own vector names, because a later let would overwrite a name in the current plot.
alter vdiff1 acmag=1
ac dec 40 1g 200g
let diff11 = 2*(v(inp)-v(inn))-1
let diff21 = 2*(v(outp)-v(outn))
set diffin = $curplot

alter vdiff1 acmag=0
alter vdiff2 acmag=1
ac dec 40 1g 200g
let diff22 = 2*(v(outp)-v(outn))-1
let diff12 = 2*(v(inp)-v(inn))
set diffout = $curplot

alter vdiff2 acmag=0
alter vcommon1 acmag=1
ac dec 40 1g 200g
let common11 = (v(inp)+v(inn))-1
let common21 = (v(outp)+v(outn))
set commonin = $curplot

alter vcommon1 acmag=0
alter vcommon2 acmag=1
ac dec 40 1g 200g
let common22 = (v(outp)+v(outn))-1
let common12 = (v(inp)+v(inn))
set commonout = $curplot

* Take mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|) for each mode
let s11 = {$diffin}.diff11
let s21 = {$diffin}.diff21
let s12 = {$diffout}.diff12
let s22 = {$diffout}.diff22
let delta = s11*s22-s12*s21
let conj11 = real(s11)-j(imag(s11))
let mu_diff = (1-mag(s11)^2)/(mag(s22-delta*conj11)+mag(s12*s21))

let s11 = {$commonin}.common11
let s21 = {$commonin}.common21
let s12 = {$commonout}.common12
let s22 = {$commonout}.common22
let delta = s11*s22-s12*s21
let conj11 = real(s11)-j(imag(s11))
let mu_common = (1-mag(s11)^2)/(mag(s22-delta*conj11)+mag(s12*s21))

* Report the least over the sweep
let mu_diff_min = vecmin(mu_diff)
let mu_common_min = vecmin(mu_common)
let mu_min = min(mu_diff_min, mu_common_min)
print mu_diff_min mu_common_min
print mu_min
.endc
.end
