seqcycle: wake sequencer, co-simulated RTL against the cell netlist
* co-simulated sequencer, the gate netlist compiled by make
.model seq_rtl d_cosim(simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/rtl/rx_seq.vvp"])
Vdd vdd 0 {vdd}

* clk_seq from lo_gen, which holds it low while en is low, and en cycled off for 15.7 ns
* The second rise of en is 270 clock periods after the first, so that clk_seq starts at the same phase.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 331.8n {vdd} 331.9n 0 347.5n 0 347.6n {vdd})
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Cl1 lo1 0 60f
Cl2 lo2 0 60f
Cl3 lo3 0 60f
Cl4 lo4 0 60f

* gain code 0, then 3 once ready, back to 0 during that re-arm, 1 once released, and 2 while en is low
* Every step lies midway between two clk_seq edges at tt, so both netlists sample it on the same edge.
Vgain1 gain1 0 pwl(0 0 201.8n 0 201.9n {vdd} 226.8n {vdd} 226.9n 0 341.8n 0 341.9n {vdd})
Vgain0 gain0 0 pwl(0 0 201.8n 0 201.9n {vdd} 226.8n {vdd} 226.9n 0 306.8n 0 306.9n {vdd} 341.8n {vdd} 341.9n 0)

Xcosim clk_seq en gain1 gain0 cosim_fast cosim_ready cosim_sel0 cosim_sel1 cosim_sel2 cosim_sel3 vdd 0 rx_seq
Xcells clk_seq en gain1 gain0 cells_fast cells_ready cells_sel0 cells_sel1 cells_sel2 cells_sel3 vdd 0 rx_seq_cells
Cl_cosim_fast cosim_fast 0 20f
Cl_cells_fast cells_fast 0 20f
Cl_cosim_ready cosim_ready 0 5f
Cl_cells_ready cells_ready 0 5f
Cl_cosim_sel0 cosim_sel0 0 5f
Cl_cells_sel0 cells_sel0 0 5f
Cl_cosim_sel1 cosim_sel1 0 5f
Cl_cells_sel1 cells_sel1 0 5f
Cl_cosim_sel2 cosim_sel2 0 5f
Cl_cells_sel2 cells_sel2 0 5f
Cl_cosim_sel3 cosim_sel3 0 5f
Cl_cells_sel3 cells_sel3 0 5f

.option klu
.control
set num_threads=1
save v(cosim_fast) v(cells_fast) v(cosim_ready) v(cells_ready) v(cosim_sel0) v(cells_sel0) v(cosim_sel1) v(cells_sel1) v(cosim_sel2) v(cells_sel2) v(cosim_sel3) v(cells_sel3) v(vdd)
tran 20p 435n 0 100p
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2

* compare every output while en is low, before the first start and after the drop
let reset_error = 0
foreach node fast ready sel0 sel1 sel2 sel3
  foreach instant 9n 340n
    meas tran vcosim find v(cosim_$node) at=$instant
    meas tran vcells find v(cells_$node) at=$instant
    let difference = abs(vcosim - vcells)
    if difference > reset_error
      let reset_error = difference
    end
  end
end

* pair the crossings of each output in order, after the outputs have left their start-up level
* The run holds 17 crossings: fast 5, ready 2, sel0 5, sel1 2, sel2 1 and sel3 2. Each output is
* measured only up to its last crossing on the cell netlist, because a failed measure voids the run.
let skew = 0
let pairs = 0
let extra = 0
foreach node fast ready sel0 sel1 sel2 sel3
  meas tran tlast_cells when v(cells_$node)=$&vh cross=LAST
  meas tran tlast_cosim when v(cosim_$node)=$&vh cross=LAST
  let tcells = 0
  let tcosim = 0
  foreach k 1 2 3 4 5 6
    if tcells < tlast_cells - 1p
      meas tran tcosim when v(cosim_$node)=$&vh cross=$k td=5n
      meas tran tcells when v(cells_$node)=$&vh cross=$k td=5n
      let pairs = pairs + 1
      let difference = abs(tcosim - tcells)
      if difference > skew
        let skew = difference
      end
    end
  end
  if tlast_cosim > tcosim + 1p
    let extra = extra + 1
  end
end

* release and ready of the first start on the cell netlist
let tfast = -1
let tready = -1
meas tran tfast when v(cells_fast)=$&vh fall=1 td=5n
meas tran tready when v(cells_ready)=$&vh rise=1 td=5n

* report, withholding the skew unless every planned crossing is paired
echo "crossings = $&pairs"
if pairs = 17 and extra = 0
  let skew_ns = skew*1e9
  echo "skew_ns = $&skew_ns"
else
  echo "seqcycle: $&pairs crossings paired, 17 planned, and $&extra outputs with extra co-simulated crossings; no skew_ns"
end
if tfast > 0 and tready > 0
  let fast_ns = (tfast - 10n)*1e9
  let ready_ns = (tready - 10n)*1e9
  echo "fast_ns = $&fast_ns"
  echo "ready_ns = $&ready_ns"
end
let reset_error_v = reset_error
echo "reset_error_v = $&reset_error_v"
.endc
.end
