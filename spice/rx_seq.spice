* Wake sequencer, gate netlist co-simulated behind kit cells
.subckt rx_seq clk en gain1 gain0 fast ready sel0 sel1 sel2 sel3 vdd vss

* receive clk_seq, en and the gain pins through kit cells
* The pin loads make up the Liberty capacitance of the 18 flops' pins in the cell netlist
* (32.2 fF on clk, 64.3 fF on en, 2.0 fF on each gain pin). Without them the I and Q gains moved
* 0.3 dB apart, because the load on clk_seq sets the balance of lo_gen's two dividers.
* The gain pins are received by buf_2, because the input of buf_1 alone is larger than a D pin.
Xclk_in clk vss vss vdd vdd clk_cell sky130_fd_sc_hd__clkbuf_1 $ a real clock pin on lo_gen's clk_seq driver
Xen_in en vss vss vdd vdd en_cell sky130_fd_sc_hd__buf_1 $ a real input pin on en
Xgain1_in gain1 vss vss vdd vdd gain1_cell sky130_fd_sc_hd__buf_2 $ 1.73 fF of input, below the 1.98 fF D pin it stands for
Xgain0_in gain0 vss vss vdd vdd gain0_cell sky130_fd_sc_hd__buf_2 $ as Xgain1_in
Cpin_clk clk vss 30.1f $ 18 CLK pins less the clkbuf_1 input
Cpin_en en vss 62.2f $ 16 RESET_B and two SET_B pins less the buf_1 input
Cpin_gain1 gain1 vss 0.25f $ one D pin less the buf_2 input
Cpin_gain0 gain0 vss 0.25f $ one D pin less the buf_2 input

* run the gate netlist in Icarus
* The deck that runs this cell defines seq_rtl, the d_cosim model, with the compiled netlist's path
* under $ROOT. ngspice lowercases that path and reads it from its run folder, so the path is linked
* into the run folder before the run, which holds at any depth and in any copy of the project.
* The bridges switch at half the supply, as the cells' inputs do. Every XSPICE delay is 1 ps instead of
* the default 1 ns, so the outputs move within a cell delay of the clock edge, as in the cell netlist.
* The vectors follow the order of the module's inputs and of its outputs.
Ain_bridge [clk_cell en_cell gain1_cell gain0_cell] [clk_digital en_digital gain1_digital gain0_digital] seq_adc
Asequencer [clk_digital en_digital gain1_digital gain0_digital]
+ [fast_digital ready_digital sel0_digital sel1_digital sel2_digital sel3_digital] seq_rtl
Aout_bridge [fast_digital ready_digital sel0_digital sel1_digital sel2_digital sel3_digital]
+ [fast_cell ready_cell sel0_cell sel1_cell sel2_cell sel3_cell] seq_dac
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* drive the outputs from kit cells, each with the drive of the flop output it replaces
Xfast_out fast_cell vss vss vdd vdd fast sky130_fd_sc_hd__buf_1
Xready_out ready_cell vss vss vdd vdd ready sky130_fd_sc_hd__buf_1
Xsel0_out sel0_cell vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xsel1_out sel1_cell vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xsel2_out sel2_cell vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xsel3_out sel3_cell vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_1

.ends rx_seq
