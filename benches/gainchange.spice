gainchange: receiver with the gain pins changed from step 0 to step 3 and back while en is high
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
.include spice/pipeline.spice
.include spice/atrium_rx.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=10n
.include benches/receiver.spice
* The fixture keeps the gain pins still by default, and the last .param of a name wins
.param step=0 step_to=3 change_at=410n step_back=0 back_at=820n
.option klu

.control
set num_threads=1
save v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.fast) v(ready) v(xrx.vmid) v(xrx.xgmc.g_ip) v(xrx.xgmc.g_in) v(xrx.xgmc.g_qp) v(xrx.xgmc.g_qn)
* Three 410 ns spans: enable at step 0, the change to step 3, and the change back
tran 20p 1230n 0 150p
set wr_singlescale
set wr_vecnames
wrdata gainchange.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.fast) v(ready) v(xrx.vmid) v(xrx.xgmc.g_ip) v(xrx.xgmc.g_in) v(xrx.xgmc.g_qp) v(xrx.xgmc.g_qn)
.endc
.end
