test_buf input load, gain into the bus and off current
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtest test_en 0 {vdd}
Vip pb_ip 0 dc 0 ac 1
Vin pb_in 0 dc 0 ac 1
Vqp pb_qp 0 dc 0 ac 1
Vqn pb_qn 0 dc 0 ac 1
Xtb pb_ip pb_in pb_qp pb_qn tb_ip tb_in tb_qp tb_qn en test_en vdd 0 test_buf
Cbus_ip tb_ip 0 1p
Cbus_in tb_in 0 1p
Cbus_qp tb_qp 0 1p
Cbus_qn tb_qn 0 1p

.control
set num_threads=1

* test mode
op
let vsup = v(vdd)
set supply = "$&vsup"
let idd_test_ua = -i(vdd)*1e6
let tb_dc_v = v(tb_ip)
let headroom_v = vsup - tb_dc_v
echo "idd_test_ua = $&idd_test_ua"
echo "tb_dc_v = $&tb_dc_v"
echo "headroom_v = $&headroom_v"
ac lin 1 10e6 10e6
let cin_ff = -imag(i(vip))/(2*pi*10e6)*1e15
let gmin = db(mag(v(tb_ip)))
let gmax = gmin
let cmax = cin_ff
foreach node tb_in tb_qp tb_qn
  let g = db(mag(v($node)))
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
end
foreach source vin vqp vqn
  let c = -imag(i($source))/(2*pi*10e6)*1e15
  if c > cmax
    let cmax = c
  end
end
let gain_db = gmin
let gain_spread_db = gmax - gmin
let cin_on_ff = cmax
echo "gain_db = $&gain_db"
echo "gain_spread_db = $&gain_spread_db"
echo "cin_on_ff = $&cin_on_ff"
let gain_3db = gain_db - 3
set level = "$&gain_3db"
ac dec 20 1e6 1e9
let f3db = -1
meas ac f3db when vdb(tb_ip)=$level fall=1
let bandwidth_mhz = f3db/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* normal operation, test_en low
alter vtest = 0
op
let idd_off_na = -i(vdd)*1e9
echo "idd_off_na = $&idd_off_na"
ac lin 1 10e6 10e6
let cin_off_ff = -imag(i(vip))/(2*pi*10e6)*1e15
echo "cin_off_ff = $&cin_off_ff"

* power-down with test_en left high
alter vtest = $supply
alter ven = 0
op
let idd_pd_na = -i(vdd)*1e9
echo "idd_pd_na = $&idd_pd_na"
ac lin 1 10e6 10e6
let cin_pd_ff = -imag(i(vip))/(2*pi*10e6)*1e15
echo "cin_pd_ff = $&cin_pd_ff"
.endc
.end
