seqcycle: wake sequencer, co-simulated RTL against the cell netlist
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
Vdd vdd 0 {vdd}

* clk_seq from lo_gen, which holds it low while en is low, and en cycled off for 40 ns
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 230n {vdd} 230.1n 0 270n 0 270.1n {vdd})
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Cl1 lo1 0 60f
Cl2 lo2 0 60f
Cl3 lo3 0 60f
Cl4 lo4 0 60f

Xcosim clk_seq en fast_cosim ready_cosim vdd 0 rx_seq
Xcells clk_seq en fast_cells ready_cells vdd 0 rx_seq_cells
Cl_fast_cosim fast_cosim 0 20f
Cl_fast_cells fast_cells 0 20f
Cl_ready_cosim ready_cosim 0 5f
Cl_ready_cells ready_cells 0 5f

.option klu
.control
set num_threads=1
save v(fast_cosim) v(fast_cells) v(ready_cosim) v(ready_cells) v(vdd)
tran 20p 500n 0 100p
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2

* fast high before the first start
meas tran fast_cosim_0 find v(fast_cosim) at=9n
meas tran fast_cells_0 find v(fast_cells) at=9n

* crossing times after each rise of en
meas tran fast_cosim_1 when v(fast_cosim)=$&vh fall=1
meas tran fast_cells_1 when v(fast_cells)=$&vh fall=1
meas tran ready_cosim_1 when v(ready_cosim)=$&vh rise=1
meas tran ready_cells_1 when v(ready_cells)=$&vh rise=1
meas tran fast_cosim_2 when v(fast_cosim)=$&vh fall=2
meas tran fast_cells_2 when v(fast_cells)=$&vh fall=2
meas tran ready_cosim_2 when v(ready_cosim)=$&vh rise=2
meas tran ready_cells_2 when v(ready_cells)=$&vh rise=2

* report the largest difference
let skew = abs(fast_cosim_1 - fast_cells_1)
let skew = max(skew, abs(ready_cosim_1 - ready_cells_1))
let skew = max(skew, abs(fast_cosim_2 - fast_cells_2))
let skew = max(skew, abs(ready_cosim_2 - ready_cells_2))
let fast_ns = (fast_cells_1 - 10n)*1e9
let ready_ns = (ready_cells_1 - 10n)*1e9
let skew_ns = skew*1e9
let reset_error_v = abs(fast_cosim_0 - fast_cells_0)
echo "fast_ns = $&fast_ns"
echo "ready_ns = $&ready_ns"
echo "skew_ns = $&skew_ns"
echo "reset_error_v = $&reset_error_v"
.endc
.end
