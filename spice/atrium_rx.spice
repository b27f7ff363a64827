* atrium-pipe receiver macro
.subckt atrium_rx vin_p vin_n vout_p vout_n clk en trim3 trim2 trim1 trim0 gain1 gain0
+ out_ip out_in out_qp out_qn ready test_en tb_ip tb_in tb_qp tb_qn vdd vss

* LO and wake sequence
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd vss lo_gen
Xseq clk_seq en gain1 gain0 fast ready sel0 sel1 sel2 sel3 vdd vss rx_seq

* Balun-LNA, trim and pipeline
Xnpath vin_p vin_n vout_p vout_n lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn vss npath
Xtrim vin_p vin_n trim3 trim2 trim1 trim0 vss trim_bank
Xpipe bb_ip bb_in bb_qp bb_qn vout_p vout_n lo1 lo2 lo3 lo4 sel0 sel1 sel2 sel3
+ pb_ip pb_in pb_qp pb_qn tap_ip tap_in tap_qp tap_qn vss vdd pipeline

* Complex Gm-C stage on the selected tap, and its bias
Xbias en vreg vmid vdd vss gmc_bias
Xgmc tap_ip tap_in tap_qp tap_qn out_ip out_in out_qp out_qn vreg vmid fast vdd vss gmc

* Test buffers on the selected tap
Xtest tap_ip tap_in tap_qp tap_qn tb_ip tb_in tb_qp tb_qn en test_en vdd vss test_buf

* Macro-level routing estimates
Cw_lo1 lo1 vss 15f $ LO trunk from lo_gen across npath and pipeline, about 300 um of met2
Cw_lo2 lo2 vss 15f $ same trunk
Cw_lo3 lo3 vss 15f $ same trunk
Cw_lo4 lo4 vss 15f $ same trunk
Cw_clk_seq clk_seq vss 5f $ lo_gen to rx_seq, about 100 um
Cw_fast fast vss 8f $ rx_seq to the gmc clamps, about 150 um
Cw_ready ready vss 5f $ rx_seq to the macro pin
Cw_vmid vmid vss 5f $ gmc_bias to the gmc bias resistors
Cw_en en vss 6f $ macro pin to lo_gen, rx_seq, gmc_bias and test_buf
Cw_gain1 gain1 vss 3f $ macro pin to rx_seq
Cw_gain0 gain0 vss 3f $ same
Cw_test_en test_en vss 3f $ macro pin to test_buf
Cw_tb_ip tb_ip vss 5f $ test_buf to the macro pin, about 100 um
Cw_tb_in tb_in vss 5f $ same
Cw_tb_qp tb_qp vss 5f $ same
Cw_tb_qn tb_qn vss 5f $ same
Cw_vin_p vin_p vss 10f $ macro pin to C0 and the trim bank
Cw_vin_n vin_n vss 10f $ same, mirrored
Cw_vout_p vout_p vss 20f $ macro pin to the N-path switches and pipeline plates
Cw_vout_n vout_n vss 20f $ same, mirrored
.ends
