# rx_seq synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

# Read the cell views and the design
read_liberty -lib $liberty
read_slang rtl/rx_seq.sv --top rx_seq
hierarchy -check -top rx_seq
synth -top rx_seq -flatten

# Map flops, logic and constants to the kit's cells
# Turn enable flops into plain reset or set flops with a feedback mux, because the kit has no such cell.
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert

# Refuse an output driven by anything but a flop, which could glitch
select -assert-none o:* %ci1 t:* %i t:sky130_fd_sc_hd__df* %d

stat -liberty $liberty

write_verilog -noattr $out/rx_seq.v
write_json $out/rx_seq.json
