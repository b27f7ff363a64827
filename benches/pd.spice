pd: power-down current with the clock running
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
.include spice/pipeline.spice
.include spice/atrium_rx.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=1
.include benches/receiver.spice
.option klu

.control
set num_threads=1
save v(vdd) i(vdd)
tran 20p 400n 0 150p
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(vdd) i(vdd)
.endc
.end
