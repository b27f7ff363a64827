* Receiver test fixture

* Parameters set by each deck
* prf_dbm, ftone: wanted tone, available power and frequency
* pblk_dbm, fblk, blk_on: blocker
* code: trim code; en_at: enable time (a time past the run keeps en low)
* test_on: 1 enables the test buffers (default 0)
* step: gain step, 0 the maximum gain (default 0); step_to and change_at: a change of the gain
* pins at change_at, and step_back and back_at: a change back (defaults keep the step)

* 50 ohm source with levels in available power
.param arf={2*sqrt(2*50*pwr(10, prf_dbm/10)/1000)}
.param ablk={2*sqrt(2*50*pwr(10, pblk_dbm/10)/1000)}
Vrf src_a 0 sin(0 {arf} {ftone})
Vblk src src_a sin(0 {blk_on*ablk} {fblk})
Rsrc src rf 50
Xbalun rf vin_p vin_n vout_p vout_n 0 balun

* 800 MHz clock behind 50 ohm, running from t = 0
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50

* Enable after 10 ns of clock
Ven en 0 pwl(0 0 {en_at} 0 {en_at + 100p} {vdd})

* Static trim code
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}

* Gain pins, with changes at change_at and back_at, 100 ps edges
.param step=0 step_to={step} change_at=1 step_back={step} back_at=2
.func bit1(code) {vdd*floor(code/2)}
.func bit0(code) {vdd*(code - 2*floor(code/2))}
Vgain1 gain1 0 pwl(0 {bit1(step)} {change_at} {bit1(step)} {change_at + 100p} {bit1(step_to)}
+ {back_at} {bit1(step_to)} {back_at + 100p} {bit1(step_back)})
Vgain0 gain0 0 pwl(0 {bit0(step)} {change_at} {bit0(step)} {change_at + 100p} {bit0(step_to)}
+ {back_at} {bit0(step_to)} {back_at + 100p} {bit0(step_back)})

* Test enable, low unless a deck sets test_on
.param test_on=0
Vtest test_en 0 {vdd*test_on}

* Supply and macro
Vdd vdd 0 {vdd}
Xrx vin_p vin_n vout_p vout_n clk en trim3 trim2 trim1 trim0 gain1 gain0 out_ip out_in out_qp out_qn ready
+ test_en tb_ip tb_in tb_qp tb_qn vdd 0 atrium_rx

* Output pads
Cload_ip out_ip 0 1p
Cload_in out_in 0 1p
Cload_qp out_qp 0 1p
Cload_qn out_qn 0 1p

* Analog test bus, 1 pF on each line
Cbus_ip tb_ip 0 1p
Cbus_in tb_in 0 1p
Cbus_qp tb_qp 0 1p
Cbus_qn tb_qn 0 1p
