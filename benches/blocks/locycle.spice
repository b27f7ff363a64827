lo_gen enable cycling
.option klu
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50

* Starts 3 to 5 raise en 150 ps, 400 ps and 1 ns after a clock period begins, so
* that with the first two every phase of the clock sees an enable edge.
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 40.37n {vdd} 40.47n 0 60.61n 0 60.71n {vdd} 90.23n {vdd} 90.33n 0
+ 95.1n 0 95.2n {vdd} 103.1n {vdd} 103.2n 0 107.85n 0 107.95n {vdd} 115.9n {vdd} 116n 0
+ 120.95n 0 121.05n {vdd} 129n {vdd} 129.1n 0)
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Cl1 lo1 0 60f
Cl2 lo2 0 60f
Cl3 lo3 0 60f
Cl4 lo4 0 60f
Cls clk_seq 0 25f

.control
set num_threads=1
save v(lo1) v(lo2) v(lo3) v(lo4) v(clk_seq) v(en) v(vdd) i(vdd)
tran 2p 132n 0 5p
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let failed = 0

* outputs low once en has fallen
let vmax = 0
foreach node lo1 lo2 lo3 lo4 clk_seq
  meas tran va max v($node) from=42.4n to=60.6n
  meas tran vb max v($node) from=92.3n to=95n
  if va > vmax
    let vmax = va
  end
  if vb > vmax
    let vmax = vb
  end
end
let off_max_mv = vmax*1e3
echo "off_max_mv = $&off_max_mv"

* supply current in power-down with the clock running
meas tran ioff avg i(vdd) from=50n to=60n
let idd_off_ua = -ioff*1e6
echo "idd_off_ua = $&idd_off_ua"

* time from en falling until every output is below vdd/10
let tlast = 0
foreach node lo1 lo2 lo3 lo4 clk_seq
  meas tran vend find v($node) at=40.42n
  if vend > v10
    let tl = -1
    meas tran tl when v($node)=$&v10 fall=1 td=40.42n
    if tl < 0
      let failed = failed + 1
    end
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

* average four steady pulses of each phase
let wmin = 1
let wmax = 0
let gmin = 1
let gmax = 0
let rmax = 0
let fmax = 0
let index = 0
foreach node lo1 lo2 lo3 lo4
  let wsum = 0
  foreach k 1 2 3 4
    let tr = -1
    let tf = -1
    let tr10 = -1
    let tr90 = -1
    let tf90 = -1
    let tf10 = -1
    meas tran tr when v($node)=$&vh rise=$k td=30n
    meas tran tf when v($node)=$&vh fall=1 td=$&tr
    let tedge = tr - 200p
    meas tran tr10 when v($node)=$&v10 rise=1 td=$&tedge
    meas tran tr90 when v($node)=$&v90 rise=1 td=$&tedge
    let tedge = tf - 200p
    meas tran tf90 when v($node)=$&v90 fall=1 td=$&tedge
    meas tran tf10 when v($node)=$&v10 fall=1 td=$&tedge
    if tr < 0 or tf < 0 or tr10 < 0 or tr90 < 0 or tf90 < 0 or tf10 < 0
      let failed = failed + 1
    end
    let wsum = wsum + tf - tr
    if tr90 - tr10 > rmax
      let rmax = tr90 - tr10
    end
    if tf10 - tf90 > fmax
      let fmax = tf10 - tf90
    end
  end
  let width = wsum/4
  if width < wmin
    let wmin = width
  end
  if width > wmax
    let wmax = width
  end
  if index = 0
    let width_ps = width*1e12
  end
  let index = index + 1
end
let width_min_ps = wmin*1e12
let width_max_ps = wmax*1e12
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
let rise_max_ps = rmax*1e12
let fall_max_ps = fmax*1e12
echo "rise_max_ps = $&rise_max_ps"
echo "fall_max_ps = $&fall_max_ps"

* gap from each phase falling to the next rising
set previous = lo4
foreach node lo1 lo2 lo3 lo4
  foreach k 1 2 3 4
    let tf = -1
    let tn = -1
    meas tran tf when v($previous)=$&vh fall=$k td=30n
    meas tran tn when v($node)=$&vh rise=1 td=$&tf
    if tf < 0 or tn < 0
      let failed = failed + 1
    end
    if tn - tf < gmin
      let gmin = tn - tf
    end
    if tn - tf > gmax
      let gmax = tn - tf
    end
  end
  set previous = $node
end
let gap_min_ps = gmin*1e12
let gap_max_ps = gmax*1e12
echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"

* second start after en rises again
meas tran ten when v(en)=$&vh rise=2
meas tran tr when v(lo1)=$&vh rise=1 td=$&ten
meas tran tf when v(lo1)=$&vh fall=1 td=$&tr
let restart_ns = (tr - ten)*1e9
let restart_width_ps = (tf - tr)*1e12
echo "restart_ns = $&restart_ns"
echo "restart_width_ps = $&restart_width_ps"
echo "width_ps = $&width_ps"

* first pulse of every phase after every start
* A pulse that leaves vdd/10 but never reaches vdd/2 counts as zero width.
let runt = 0
let smin = 1
foreach start 1 2 3 4 5
  let ten = -1
  let tr = -1
  meas tran ten when v(en)=$&vh rise=$start
  meas tran tr when v(lo1)=$&vh rise=1 td=$&ten
  if ten < 0 or tr < 0
    let failed = failed + 1
  end
  foreach node lo2 lo3 lo4
    meas tran vr max v($node) from=$&ten to=$&tr
    if vr > runt
      let runt = vr
    end
  end
  foreach node lo1 lo2 lo3 lo4
    let ta = -1
    let tb = -1
    meas tran ta when v($node)=$&v10 rise=1 td=$&ten
    meas tran tb when v($node)=$&v10 fall=1 td=$&ta
    if ta < 0 or tb < 0
      let failed = failed + 1
    end
    meas tran peak max v($node) from=$&ta to=$&tb
    let width = 0
    if peak > vh
      let tc = -1
      let tf = -1
      meas tran tc when v($node)=$&vh rise=1 td=$&ta
      meas tran tf when v($node)=$&vh fall=1 td=$&tc
      let width = tf - tc
    end
    if width < smin
      let smin = width
    end
  end
end
let restart_runt_mv = runt*1e3
let start_width_min_ps = smin*1e12
echo "restart_runt_mv = $&restart_runt_mv"
echo "start_width_min_ps = $&start_width_min_ps"

* report measures that found no crossing
echo "failed_measures = $&failed"
.endc
.end
