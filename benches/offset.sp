Vbe offset per unit area
.lib cornerHBT.lib hbt_typ_mismatch

* Two unit emitters, diode-connected at one current each
vcc vcc 0 2
ia vcc ca {iunit}
ib vcc cb {iunit}
xa ca ca 0 0 npn13G2 Nx=1
xb cb cb 0 0 npn13G2 Nx=1
.param iunit=0.25m

.control
* Step the density over the planned operating points, eight draws each
foreach current 0.1m 0.25m 0.5m 1m
  let sum = 0
  foreach seed 1 2 3 4 5 6 7 8
    setseed $seed
    alterparam iunit=$current
    reset
    op
    let area_a = @q.xa.qnpn13g2[area]
    let area_b = @q.xb.qnpn13g2[area]
    let sum = sum + abs(1000*(v(ca)-v(cb))/(area_a-area_b))
  end
  let mv_per_area = sum/8
  echo "unit current $current A"
  print mv_per_area
end
.endc
.end
