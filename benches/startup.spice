* Gm-C bias start-up and restart
Vdd vdd 0 {vdd}

* drive en and fast as the sequencer does
* en rises at 10 ns and drops for 20 ns at 200 ns. fast is high while en is low and for 60 ns after each rise.
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
Vfast fast 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 200n 0 200.1n {vdd} 280n {vdd} 280.1n 0)
Vpb pb 0 0

Xb en vreg vmid vdd 0 gmc_bias
Xg pb pb pb pb out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc
Cl_ip out_ip 0 1p
Cl_in out_in 0 1p
Cl_qp out_qp 0 1p
Cl_qn out_qn 0 1p

.option klu
.control
set num_threads=1
save v(vreg) v(vmid)
tran 0.1n 420n
linearize v(vreg) v(vmid)
let t = time

* take final values from the last 50 ns of each on period
let last1 = (t ge 150n) and (t le 199n)
let last2 = (t ge 370n) and (t le 420n)
let reg1 = mean(v(vreg)*last1)/mean(last1)
let mid1 = mean(v(vmid)*last1)/mean(last1)
let reg2 = mean(v(vreg)*last2)/mean(last2)
let mid2 = mean(v(vmid)*last2)/mean(last2)

* find the last time outside 1% after each rise
let on1 = (t ge 10n) and (t le 199n)
let on2 = (t ge 220n) and (t le 420n)
let out1 = (abs(v(vreg) - reg1) gt 0.01*reg1) or (abs(v(vmid) - mid1) gt 0.01*mid1)
let out2 = (abs(v(vreg) - reg2) gt 0.01*reg2) or (abs(v(vmid) - mid2) gt 0.01*mid2)
let start1 = (vecmax(t*on1*out1) - 10n)*1e9
let start2 = (vecmax(t*on2*out2) - 220n)*1e9

* report both starts and the worse one
let worst = start1
if start2 gt start1
  let worst = start2
end
echo "vreg_v = $&reg1"
echo "vmid_v = $&mid1"
echo "start1_ns = $&start1"
echo "start2_ns = $&start2"
echo "bias_ns = $&worst"

* require a live bias at the end of each start
* bias_ns alone cannot tell a dead bias from a slow one. vreg and vmid end lowest at ff_hot, near
* 1.14 V and 0.66 V, so floors of 1.0 V and 0.55 V leave about 0.1 V there.
let reg_floor = 1.0
let mid_floor = 0.55
let level = reg1 - reg_floor
if reg2 - reg_floor lt level
  let level = reg2 - reg_floor
end
if mid1 - mid_floor lt level
  let level = mid1 - mid_floor
end
if mid2 - mid_floor lt level
  let level = mid2 - mid_floor
end
let level_mv = level*1e3
echo "vreg_restart_v = $&reg2"
echo "vmid_restart_v = $&mid2"
echo "level_margin_mv = $&level_mv"
.endc
.end
