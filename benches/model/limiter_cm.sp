Limiter with common mode at its inputs
.include ../blocks/kit_tt.spice
.include ../../cells/coil.spice
.include ../../cells/cedrim_ref.spice
.include ../../cells/cedrim_lim.spice
.include ../squarer_input.spice
.param vdd=3.3 fin=17e9
.param vdrive=0.22 rdrive=15 vcm=0.05
.csparam f1={fin}
.csparam vcm_tone={vcm}
.option warn=1 maxwarns=1000 noinit
.option klu

* Supply and bias
vsupply vcc 0 {vdd}
xref vcc 0 vcc ilim vcc vcc cedrim_ref

* Differential drive, rdrive a side, on a common-mode tone
vcommon common 0 sin(0 {vcm} {fin})
vdrivep drivep common sin(0 {vdrive/2} {fin})
vdriven driven common sin(0 {-vdrive/2} {fin})
rdrivep drivep inp {rdrive}
rdriven driven inn {rdrive}

* Limiter with its coils, into the squarer's input
xlim vcc 0 inp inn lim_p lim_n lim_loadp lim_loadn ilim cedrim_lim
xcoil_limp lim_loadp vcc coil l=700p fq=17g
xcoil_limn lim_loadn vcc coil l=700p fq=17g
xsqin lim_p lim_n 0 squarer_input

.save v(xlim.bp) v(xlim.bn) v(lim_p) v(lim_n)

.control
* Run balanced, then with the common-mode tone
set tone = $&vcm_tone
foreach level 0 $tone
  if $level = 0
    set case = bal
  else
    set case = cm
  end
  echo "limiter_cm: transient with $level V of common mode"
  alterparam vcm=$level
  reset
  tran 0.5p 4n 2.99n 0.5p
  linearize

  * Select 3 ns to 4 ns, a whole number of cycles of every integer-GHz tone
  let window = (time ge 2.99975e-9) * (time lt 3.99975e-9)
  let samples = mean(window)*length(window)
  if abs(samples - 2000) > 0.5
    echo "limiter_cm: the window holds $&samples samples instead of 2000"
    quit 1
  end

  * Project on harmonic k, with phases from t = 0
  define in_phase(wave, k) 2*mean(wave*window*cos(2*pi*k*f1*time))/mean(window)
  define quadrature(wave, k) -2*mean(wave*window*sin(2*pi*k*f1*time))/mean(window)

  let base_d = v(xlim.bp) - v(xlim.bn)
  let base_c = (v(xlim.bp) + v(xlim.bn))/2
  let lim_d = v(lim_p) - v(lim_n)

  * Print the bases and the limiter output at f
  foreach signal base_d base_c lim_d
    let part_re = in_phase($signal, 1)
    let part_im = quadrature($signal, 1)
    echo "{$signal}1_re_{$case} = $&part_re"
    echo "{$signal}1_im_{$case} = $&part_im"
  end

  * Print the limiter output at 2f
  let part_re = in_phase(lim_d, 2)
  let part_im = quadrature(lim_d, 2)
  echo "lim_d2_re_{$case} = $&part_re"
  echo "lim_d2_im_{$case} = $&part_im"
end
.endc
.end
