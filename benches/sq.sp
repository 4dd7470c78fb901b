Squarer alone, driven as by the limiter and loaded as in the doubler
.include blocks/kit_tt.spice
.include ../cells/coil.spice
.include ../cells/cedrim_ref.spice
.include ../cells/cedrim_buf.spice
.include ../cells/cedrim_sq.spice
.option warn=1 maxwarns=1000
.param vdd=3.3 fin=17e9 vdrive=1.2 lsq=100p
.csparam f1={fin}

* Squarer alone on vsq, buffer and bias on their own source
vsq vcc 0 {vdd}
vaux vcc_aux 0 {vdd}
xref vcc_aux 0 vcc_aux vcc_aux isq ibuf cedrim_ref

* Limiter output: its 20 ohm rsil loads and 700 pH coils, driven from 50 ohm a side.
* The source rides on vcc, where the limiter's outputs sit, so that it carries no DC.
vdp drivep vcc sin(0 {0.5*vdrive} {fin})
vdn driven vcc sin(0 {-0.5*vdrive} {fin})
rdp drivep inp 50
rdn driven inn 50
xrlimp inp limloadp 0 rsil w=3u l=7.3u
xrlimn inn limloadn 0 rsil w=3u l=7.3u
xcoil_limp limloadp vcc coil l=700p fq=17g
xcoil_limn limloadn vcc coil l=700p fq=17g

* Squarer with its centre-tapped coil, into the real buffer
xsq vcc 0 inp inn outp outn tap isq cedrim_sq
xcoil_sq outp tap outn coil_ct l={lsq} fq=34g k=0.6
xbuf vcc_aux 0 outp outn bufp bufn bufloadp bufloadn ibuf cedrim_buf
xcoil_buf bufloadp vcc_aux bufloadn coil_ct l=80p fq=34g k=0.6

* Buffer load: 100 ohm and the next limiter's input, its coupling capacitors and bias resistors.
* Each pair base is 140 fF of cap_cmim behind 5.7 ohm of rsil, which matches the real limiter's
* input within 1 ohm from 26 to 42 GHz at tt.
rload bufp bufn 100
xnextcp bufp nextbp cap_cmim w=18u l=18u
xnextcn bufn nextbn cap_cmim w=18u l=18u
xnextrp nextbp 0 0 rppd w=2u l=7.4u
xnextrn nextbn 0 0 rppd w=2u l=7.4u
xnextsp nextbp nextcp 0 rsil w=4u l=2.1u
xnextsn nextbn nextcn 0 rsil w=4u l=2.1u
xnextbp nextcp 0 cap_cmim w=9.6u l=9.6u
xnextbn nextcn 0 cap_cmim w=9.6u l=9.6u

.save v(inp) v(inn) v(outp) v(outn) v(bufp) v(bufn) i(vsq)
.save v(xsq.lop) v(xsq.lon) v(xsq.rfp) v(xsq.rfn) v(xsq.qep) v(xsq.qen)
.save v(xsq.elp1) v(xsq.eln1) v(xsq.tail) v(xsq.et1)

.control
* Settle for 4 ns and keep 1 ns, a whole number of cycles of every integer-GHz tone
let fin_ghz = f1/1e9
echo "sq: transient at $&fin_ghz GHz"
tran 0.25p 5n 4n 0.25p
linearize
let last = length(time) - 2

* Project each waveform on the tone and its second and third harmonics
let ind = v(inp) - v(inn)
let lod = v(xsq.lop) - v(xsq.lon)
let rfd = v(xsq.rfp) - v(xsq.rfn)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2
let bufd = v(bufp) - v(bufn)
foreach h 1 2 3
  let cs = cos(2*pi*$h*f1*time)
  let sn = sin(2*pi*$h*f1*time)
  foreach sig ind lod rfd outd outc bufd
    let wave = $sig
    let z_$sig$h = 2*mean(wave[0,last]*cs[0,last]) - 2*j(mean(wave[0,last]*sn[0,last]))
  end
end

* Convert to mV peak differential, dB and mA
let sq_in_mv = 1000*mag(z_ind1)
let lo_port_mv = 1000*mag(z_lod1)
let rf_port_mv = 1000*mag(z_rfd1)
let port_phase_deg = (ph(z_lod1) - ph(z_rfd1))*180/pi
if port_phase_deg > 180
  let port_phase_deg = port_phase_deg - 360
end
if port_phase_deg < -180
  let port_phase_deg = port_phase_deg + 360
end
let out_2f_mv = 1000*mag(z_outd2)
let out_f_dbc = 20*log10(mag(z_outd2)/mag(z_outd1))
let out_3f_dbc = 20*log10(mag(z_outd2)/mag(z_outd3))
let out_cm_2f_db = 20*log10(mag(z_outd2)/mag(z_outc2))
let buf_2f_mv = 1000*mag(z_bufd2)
let buf_gain = mag(z_bufd2)/mag(z_outd2)
let sq_ma = -1000*mean(i(vsq)[0,last])

* Take the least collector-emitter voltage of each device group
let quad_vce_min = min(vecmin(v(outp) - v(xsq.qep)), vecmin(v(outn) - v(xsq.qep)))
let quad_vce_min = min(quad_vce_min, min(vecmin(v(outp) - v(xsq.qen)), vecmin(v(outn) - v(xsq.qen))))
let lower_vce_min = min(vecmin(v(xsq.qep) - v(xsq.elp1)), vecmin(v(xsq.qen) - v(xsq.eln1)))
let tail_vce_min = vecmin(v(xsq.tail) - v(xsq.et1))

echo "sq_in_mv = $&sq_in_mv"
echo "lo_port_mv = $&lo_port_mv"
echo "rf_port_mv = $&rf_port_mv"
echo "port_phase_deg = $&port_phase_deg"
echo "out_2f_mv = $&out_2f_mv"
echo "out_f_dbc = $&out_f_dbc"
echo "out_3f_dbc = $&out_3f_dbc"
echo "out_cm_2f_db = $&out_cm_2f_db"
echo "buf_2f_mv = $&buf_2f_mv"
echo "buf_gain = $&buf_gain"
echo "sq_ma = $&sq_ma"
echo "quad_vce_min = $&quad_vce_min"
echo "lower_vce_min = $&lower_vce_min"
echo "tail_vce_min = $&tail_vce_min"
.endc
.end
