Offset of unit devices under the kit's mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.param vdd=3.3
.param iunit=0.1m rdeg_w=2u rdeg_l=2.8u
.option warn=1 maxwarns=1000 noinit

vsupply vcc 0 {vdd}

* Two unit emitters, diode-connected, each on its own current
ia vcc ca {iunit}
ib vcc cb {iunit}
xa ca ca 0 0 npn13G2 Nx=1
xb cb cb 0 0 npn13G2 Nx=1

* Two degeneration resistors at 0.3 mA each
ira vcc ra 0.3m
irb vcc rb 0.3m
xra ra 0 0 rppd w={rdeg_w} l={rdeg_l}
xrb rb 0 0 rppd w={rdeg_w} l={rdeg_l}

.control
* Keep the draws of one pass
let draws = 64
let vbe_offset = vector(draws)
let area = vector(draws)
let resistance_a = vector(draws)
let resistance_b = vector(draws)

* Step the unit current and draw 64 seeds at each
let stage = 0
foreach current 0.1m 0.2m 0.4m 0.8m
  let stage = stage + 1
  echo "unit_mismatch: $&draws seeds at $current A"
  let seed = 1
  dowhile seed <= draws
    setseed $&seed
    alterparam iunit=$current
    reset
    op
    let vbe_offset[seed - 1] = 1000*(v(ca) - v(cb))
    let area[seed - 1] = @q.xa.qnpn13g2[area]
    let resistance_a[seed - 1] = v(ra)/0.3m
    let resistance_b[seed - 1] = v(rb)/0.3m
    let seed = seed + 1
  end

  * Stop if the seeds did not change the draws
  let area_spread = sqrt(mean((area - mean(area))^2))
  if area_spread < 0.01
    echo "unit_mismatch: the seeds gave an area sigma of only $&area_spread"
    quit 1
  end

  * Print one instance's sigma, the pair's over the square root of 2
  let spread = sqrt(mean((vbe_offset - mean(vbe_offset))^2)*draws/(draws - 1))
  let sigma_vbe = spread/sqrt(2)
  let unit_current = $current
  echo "unit_current_$&stage = $&unit_current"
  echo "sigma_vbe_mv_$&stage = $&sigma_vbe"
end

* Take the resistors from the last pass, because every pass repeats the same seeds
let resistance = (resistance_a + resistance_b)/2
let ratio = (resistance_a - resistance_b)/resistance
let spread = sqrt(mean((ratio - mean(ratio))^2)*draws/(draws - 1))
let sigma_rdeg_pct = 100*spread/sqrt(2)

* The kit centres each rppd draw one sigma high (gauss(1, 1, 1) standard deviations), so
* the mean over seeds reads about 0.5% above the res_typ value.
let rdeg_ohm = mean(resistance)
echo "sigma_rdeg_pct = $&sigma_rdeg_pct"
echo "rdeg_ohm = $&rdeg_ohm"
.endc
.end
