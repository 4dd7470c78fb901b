* Cedrim frequency doubler

.subckt cedrim vcc gnd rfin outp outn

* Bias
xref vcc gnd ibal ilim isq ibuf cedrim_ref

* Input balun
xbal vcc gnd rfin bal_p bal_n bal_load ibal cedrim_bal
xcoil_bal bal_load vcc coil l=250p fq=21g

* Limiter
xlim vcc gnd bal_p bal_n lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g

* Squarer, centre-tapped load coil on the collectors
xsq vcc gnd lim_p lim_n sq_p sq_n sq_tap isq cedrim_sq
* 100 pH halves tune the drawn collectors above the band's middle, which lifts 42 GHz by 0.9 dB and
* lowers 26 GHz by 1.4 dB at slow_cold against 130 pH, for a flatter output over the band.
xcoil_sq sq_p sq_tap sq_n coil_ct l=100p fq=34g k=0.6

* Output buffer
xbuf vcc gnd sq_p sq_n outp outn buf_loadp buf_loadn ibuf cedrim_buf
xcoil_buf buf_loadp vcc buf_loadn coil_ct l=80p fq=34g k=0.6

.ends cedrim
