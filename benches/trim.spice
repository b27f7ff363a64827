trim: S11, image balance and IRR at the trim code, balance through the test buffers
.include spice/pipeline.spice
* d_cosim cannot restart its co-simulation for a second analysis, so this testbench
* runs the macro with the sequencer as kit transistors
.include build/rtl/atrium_rx_cells.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=10n
.csparam code={code}
.include benches/receiver.spice
.param test_on=1
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(tb_ip) v(tb_in) v(tb_qp) v(tb_qn)

* Tone at LO + 10 MHz
tran 20p 410n 0 150p
wrdata upper.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(tb_ip) v(tb_in) v(tb_qp) v(tb_qn)

* Tone at LO - 10 MHz
alterparam ftone=390e6
reset
tran 20p 410n 0 150p
wrdata lower.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xrx.pb_ip) v(xrx.pb_in) v(xrx.pb_qp) v(xrx.pb_qn) v(tb_ip) v(tb_in) v(tb_qp) v(tb_qn)
echo "code = $&code"
.endc
.end
