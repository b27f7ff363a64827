lo_gen enable cycling
.option klu
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 40.37n {vdd} 40.47n 0 60.61n 0 60.71n {vdd} 90.23n {vdd} 90.33n 0)
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Cl1 lo1 0 60f
Cl2 lo2 0 60f
Cl3 lo3 0 60f
Cl4 lo4 0 60f
Cls clk_seq 0 25f
.control
set num_threads=1
save v(lo1) v(lo2) v(lo3) v(lo4) v(clk_seq) v(en) v(vdd)
tran 2p 100n 0 5p
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2
let v10 = 0.1*vsup

* outputs low once en has fallen
let vmax = 0
foreach node lo1 lo2 lo3 lo4 clk_seq
  meas tran va max v($node) from=42.4n to=60.6n
  meas tran vb max v($node) from=92.3n to=100n
  if va > vmax
    let vmax = va
  end
  if vb > vmax
    let vmax = vb
  end
end
let off_max_mv = vmax*1e3
echo "off_max_mv = $&off_max_mv"

* time from en falling until every output is below vdd/10
let tlast = 0
foreach node lo1 lo2 lo3 lo4 clk_seq
  meas tran vend find v($node) at=40.42n
  if vend > v10
    meas tran tl when v($node)=$&v10 fall=1 td=40.42n
    if tl > tlast
      let tlast = tl
    end
  end
end
let stop_ps = 0
if tlast > 0
  let stop_ps = (tlast - 40.42n)*1e12
end
echo "stop_ps = $&stop_ps"

* second start after en rises again
meas tran ten when v(en)=$&vh rise=2
meas tran tr when v(lo1)=$&vh rise=1 td=$&ten
meas tran tf when v(lo1)=$&vh fall=1 td=$&tr
let restart_ns = (tr - ten)*1e9
let restart_width_ps = (tf - tr)*1e12
let runt = 0
foreach node lo2 lo3 lo4
  meas tran vr max v($node) from=$&ten to=$&tr
  if vr > runt
    let runt = vr
  end
end
let restart_runt_mv = runt*1e3
echo "restart_ns = $&restart_ns"
echo "restart_width_ps = $&restart_width_ps"
echo "restart_runt_mv = $&restart_runt_mv"
.endc
.end
