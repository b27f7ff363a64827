* Wake sequencer, gate netlist co-simulated behind kit cells
.subckt rx_seq clk en fast ready vdd vss

* receive clk_seq and en through kit cells
* The pin loads make up the Liberty capacitance of the eight flops' pins in the cell netlist
* (14.3 fF on clk, 28.6 fF on en). Without them the I and Q gains moved 0.3 dB apart, because
* the load on clk_seq sets the balance of lo_gen's two dividers.
Xclk_in clk vss vss vdd vdd clk_cell sky130_fd_sc_hd__clkbuf_1 $ a real clock pin on lo_gen's clk_seq driver
Xen_in en vss vss vdd vdd en_cell sky130_fd_sc_hd__buf_1 $ a real input pin on en
Cpin_clk clk vss 12.2f $ eight CLK pins less the clkbuf_1 input
Cpin_en en vss 26.5f $ seven RESET_B and one SET_B pin less the buf_1 input

* run the gate netlist in Icarus
* The deck that runs this cell defines seq_rtl, the d_cosim model, with the compiled netlist's path
* under $ROOT. ngspice lowercases that path and reads it from its run folder, so the path is linked
* into the run folder before the run, which holds at any depth and in any copy of the project.
* The bridges switch at half the supply, as the cells' inputs do. Every XSPICE delay is 1 ps instead of
* the default 1 ns, so the outputs move within a cell delay of the clock edge, as in the cell netlist.
Aclk_bridge [clk_cell en_cell] [clk_digital en_digital] seq_adc
Asequencer [clk_digital en_digital] [fast_digital ready_digital] seq_rtl
Aout_bridge [fast_digital ready_digital] [fast_cell ready_cell] seq_dac
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* drive fast and ready from kit cells
Xfast_out fast_cell vss vss vdd vdd fast sky130_fd_sc_hd__buf_1 $ drive of the flop output it replaces
Xready_out ready_cell vss vss vdd vdd ready sky130_fd_sc_hd__buf_1 $ drive of the flop output it replaces

.ends rx_seq
