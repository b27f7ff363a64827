* Gm-C bias and common-mode loop stability
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vpb pb 0 0

Xb en vreg vmid vdd 0 gmc_bias
Xg pb pb pb pb out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc
Cl_ip out_ip 0 1p
Cl_in out_in 0 1p
Cl_qp out_qp 0 1p
Cl_qn out_qn 0 1p

* hold each gmc gate at vmid for the operating point
* In operation the tie switches set the gates at start-up and the Gohm pseudo-resistors keep them there.
* In a DC solution gmin would set them instead, far from vmid at the cold corners, so the bench adds 1 Gohm,
* which is negligible beside the gate capacitance where the loops cross unity gain.
Rhold_ip xg.g_ip vmid 1g
Rhold_in xg.g_in vmid 1g
Rhold_qp xg.g_qp vmid 1g
Rhold_qn xg.g_qn vmid 1g

* copies of the break resistors, read at this corner
XRcopy_sense copy_sense 0 0 sky130_fd_pr__res_high_po w=0.35 l=5.5
Icopy_sense 0 copy_sense 1u
XRcopy_cm copy_cm 0 0 sky130_fd_pr__res_high_po w=0.35 l=1.5
Icopy_cm 0 copy_cm 1u

* Tian probes as Norton sources
* A series source V in a branch of resistance R equals a current V/R across R, so each
* loop is broken at a resistor inside the cell and probed from here without editing it.
Ireg_v vreg xb.sense dc 0 ac 0
Ireg_i 0 xb.sense dc 0 ac 0
Icmi_vp out_ip xg.cm_ip dc 0 ac 0
Icmi_vn out_in xg.cm_in dc 0 ac 0
Icmi_ip 0 xg.cm_ip dc 0 ac 0
Icmi_in 0 xg.cm_in dc 0 ac 0
Icmq_vp out_qp xg.cm_qp dc 0 ac 0
Icmq_vn out_qn xg.cm_qn dc 0 ac 0
Icmq_ip 0 xg.cm_qp dc 0 ac 0
Icmq_in 0 xg.cm_qn dc 0 ac 0

.control
set num_threads=1
op
let r_sense = v(copy_sense)/1u
let r_cm = v(copy_cm)/1u
echo "break resistors: $&r_sense ohm (regulator), $&r_cm ohm (common mode)"

* inject into the regulator loop, voltage then current
alter @ireg_v[acmag] = 1
ac dec 20 10k 10g
let va = v(vreg)
let vb = v(xb.sense)
alter @ireg_v[acmag] = 0
alter @ireg_i[acmag] = 1
ac dec 20 10k 10g
let va = v(vreg)
let vb = v(xb.sense)
alter @ireg_i[acmag] = 0

* inject into the I common-mode loop, both wires together
alter @icmi_vp[acmag] = 1
alter @icmi_vn[acmag] = 1
ac dec 20 10k 10g
let va = v(out_ip)
let vb = v(xg.cm_ip)
alter @icmi_vp[acmag] = 0
alter @icmi_vn[acmag] = 0
alter @icmi_ip[acmag] = 1
alter @icmi_in[acmag] = 1
ac dec 20 10k 10g
let va = v(out_ip)
let vb = v(xg.cm_ip)
alter @icmi_ip[acmag] = 0
alter @icmi_in[acmag] = 0

* inject into the Q common-mode loop
alter @icmq_vp[acmag] = 1
alter @icmq_vn[acmag] = 1
ac dec 20 10k 10g
let va = v(out_qp)
let vb = v(xg.cm_qp)
alter @icmq_vp[acmag] = 0
alter @icmq_vn[acmag] = 0
alter @icmq_ip[acmag] = 1
alter @icmq_in[acmag] = 1
ac dec 20 10k 10g
let va = v(out_qp)
let vb = v(xg.cm_qp)

* combine the two injections of each loop (Middlebrook and Tian)
* Voltage test: forward is the node past the source, return is that node less the source.
* Current test: the share of the injected current that flows back through the resistor.
let t_reg = ((-(ac1.vb - op1.r_sense)/ac1.vb)*((ac2.vb - ac2.va)/op1.r_sense/(1 - (ac2.vb - ac2.va)/op1.r_sense)) - 1)/((-(ac1.vb - op1.r_sense)/ac1.vb) + ((ac2.vb - ac2.va)/op1.r_sense/(1 - (ac2.vb - ac2.va)/op1.r_sense)) + 2)
let t_cmi = ((-(ac3.vb - op1.r_cm)/ac3.vb)*((ac4.vb - ac4.va)/op1.r_cm/(1 - (ac4.vb - ac4.va)/op1.r_cm)) - 1)/((-(ac3.vb - op1.r_cm)/ac3.vb) + ((ac4.vb - ac4.va)/op1.r_cm/(1 - (ac4.vb - ac4.va)/op1.r_cm)) + 2)
let t_cmq = ((-(ac5.vb - op1.r_cm)/ac5.vb)*((ac6.vb - ac6.va)/op1.r_cm/(1 - (ac6.vb - ac6.va)/op1.r_cm)) - 1)/((-(ac5.vb - op1.r_cm)/ac5.vb) + ((ac6.vb - ac6.va)/op1.r_cm/(1 - (ac6.vb - ac6.va)/op1.r_cm)) + 2)

* find every unity-gain crossing and keep the smallest margin of each loop
* The margin is the distance of the phase from -180 degrees. One path's common-mode loop gain
* starts near -180 degrees, because the cross-coupled inverters close a positive common-mode loop
* through the other path, so the plain 180 + phase would be wrong there.
let m_reg = db(t_reg)
let m_cmi = db(t_cmi)
let m_cmq = db(t_cmq)
let p_reg = cph(t_reg)*180/pi
let p_cmi = cph(t_cmi)*180/pi
let p_cmq = cph(t_cmq)*180/pi
let n = length(m_reg)
let pm_reg = 1000
let pm_cmi = 1000
let pm_cmq = 1000
let k = 0
while k < n - 1
  if (m_reg[k] ge 0) and (m_reg[k+1] lt 0)
    let a = m_reg[k]/(m_reg[k] - m_reg[k+1])
    let ph = p_reg[k] + a*(p_reg[k+1] - p_reg[k])
    let pm = 180 - abs(ph - 360*floor((ph + 180)/360))
    if pm lt pm_reg
      let pm_reg = pm
    end
  end
  if (m_cmi[k] ge 0) and (m_cmi[k+1] lt 0)
    let a = m_cmi[k]/(m_cmi[k] - m_cmi[k+1])
    let ph = p_cmi[k] + a*(p_cmi[k+1] - p_cmi[k])
    let pm = 180 - abs(ph - 360*floor((ph + 180)/360))
    if pm lt pm_cmi
      let pm_cmi = pm
    end
  end
  if (m_cmq[k] ge 0) and (m_cmq[k+1] lt 0)
    let a = m_cmq[k]/(m_cmq[k] - m_cmq[k+1])
    let ph = p_cmq[k] + a*(p_cmq[k+1] - p_cmq[k])
    let pm = 180 - abs(ph - 360*floor((ph + 180)/360))
    if pm lt pm_cmq
      let pm_cmq = pm
    end
  end
  let k = k + 1
end

* report each loop, and the smallest margin only when every loop crossed unity gain
let missing = (pm_reg gt 999) + (pm_cmi gt 999) + (pm_cmq gt 999)
if missing gt 0
  echo "error: $&missing loop(s) never cross unity gain, no phase margin reported"
else
  let worst = pm_reg
  if pm_cmi lt worst
    let worst = pm_cmi
  end
  if pm_cmq lt worst
    let worst = pm_cmq
  end
  echo "pm_reg_deg = $&pm_reg"
  echo "pm_cm_i_deg = $&pm_cmi"
  echo "pm_cm_q_deg = $&pm_cmq"
  echo "phase_margin_deg = $&worst"
end
.endc
.end
