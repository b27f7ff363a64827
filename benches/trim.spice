trim: one tone at the code that the trim search chose, test buffers on
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
.include spice/pipeline.spice
.include spice/atrium_rx.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=10n
.include benches/receiver.spice
.param test_on=1
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(tb_ip) v(tb_in) v(tb_qp) v(tb_qn)
tran 20p 410n 0 150p
wrdata tone.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(tb_ip) v(tb_in) v(tb_qp) v(tb_qn)
.endc
.end
