main: receiver with the wanted tone at LO + 10 MHz
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
.include spice/pipeline.spice
.include spice/atrium_rx.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=10n
.include benches/receiver.spice
.option klu

.control
set num_threads=1
save v(rf) v(src) v(vdd) i(vdd) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(xrx.fast) v(xrx.vmid) v(xrx.xgmc.g_ip) v(xrx.xgmc.g_in) v(xrx.xgmc.g_qp) v(xrx.xgmc.g_qn) v(ready) v(xrx.vreg) v(xrx.tap_ip) v(xrx.tap_in) v(xrx.tap_qp) v(xrx.tap_qn)
* Steps of at most 150 ps, 16 in each RF period; signoff/atrium.toml records the accuracy of these tolerances
tran 20p 410n 0 150p
set wr_singlescale
set wr_vecnames
wrdata main.dat v(rf) v(src) v(vdd) i(vdd) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(xrx.fast) v(xrx.vmid) v(xrx.xgmc.g_ip) v(xrx.xgmc.g_in) v(xrx.xgmc.g_qp) v(xrx.xgmc.g_qn) v(ready) v(xrx.vreg) v(xrx.tap_ip) v(xrx.tap_in) v(xrx.tap_qp) v(xrx.tap_qn)
.endc
.end
