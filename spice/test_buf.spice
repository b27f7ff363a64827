* Pipeline-output test buffers
.subckt test_buf pb_ip pb_in pb_qp pb_qn tb_ip tb_in tb_qp tb_qn en test_en vdd vss

* enable in test mode with the receiver on
XNA_na on_b test_en NA_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage
XNA_nb NA_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage
XNA_pa on_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage
XNA_pb on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage
XON_n on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage
XON_p on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static gate, L=0.5 for power-down leakage

* set the bias current
XMref vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ diode, a quarter of each source
XRref vbias ref_sw vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm, 10 uA at tt
XMref_sw ref_sw on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the reference when off, L=0.5 for leakage
XMhold vbias on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pulls vbias to vdd to turn the sources off

* follow each pipeline output
* The follower n-wells sit at vdd. A well tied to the source would be at vss when the buffer is off and
* would put the whole gate capacitance on the pipeline output.
XMsrc_ip tb_ip vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 30 uA at tt, L=0.5 for off leakage
XMsf_ip vss pb_ip tb_ip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 190 uS into 1 pF gives -2 dB at 10 MHz, about 1 fF at the gate
XMoff_ip tb_ip on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the output at vss when off, so the follower channel stays off
XMsrc_in tb_in vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 30 uA at tt, L=0.5 for off leakage
XMsf_in vss pb_in tb_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 190 uS into 1 pF gives -2 dB at 10 MHz, about 1 fF at the gate
XMoff_in tb_in on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the output at vss when off, so the follower channel stays off
XMsrc_qp tb_qp vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 30 uA at tt, L=0.5 for off leakage
XMsf_qp vss pb_qp tb_qp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 190 uS into 1 pF gives -2 dB at 10 MHz, about 1 fF at the gate
XMoff_qp tb_qp on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the output at vss when off, so the follower channel stays off
XMsrc_qn tb_qn vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 30 uA at tt, L=0.5 for off leakage
XMsf_qn vss pb_qn tb_qn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 190 uS into 1 pF gives -2 dB at 10 MHz, about 1 fF at the gate
XMoff_qn tb_qn on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the output at vss when off, so the follower channel stays off

* wire loads
Cw_pb_ip pb_ip vss 0.3f $ short stub from the pipeline output
Cw_pb_in pb_in vss 0.3f $ short stub from the pipeline output
Cw_pb_qp pb_qp vss 0.3f $ short stub from the pipeline output
Cw_pb_qn pb_qn vss 0.3f $ short stub from the pipeline output
Cw_vbias vbias vss 4f $ bias line to the four sources
Cw_on on vss 1f $ enable line to the reference
Cw_on_b on_b vss 4f $ enable line to the four output pull-downs
.ends
