front end trim code sweep: S11 and image balance at every code
.include spice/pipeline.spice
.include spice/tap_mux.spice
.param prf_dbm=-50 code=0 en_at=1n fast_at=50n
* only_code at 0 to 15 runs that code alone, so that a slow corner's codes can run side by side
.param only_code=-1
.csparam only_code={only_code}
.option klu

* two tones of equal available power behind 50 ohm
.param arf={2*sqrt(2*50*pwr(10, prf_dbm/10)/1000)}
Vupper src_a 0 sin(0 {arf} 410e6)
Vlower src src_a sin(0 {arf} 390e6)
Rsrc src rf 50
Xbalun rf vin_p vin_n vout_p vout_n 0 balun

* 800 MHz clock behind 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50

* enable, then release the gmc clamps once the bias is up
Ven en 0 pwl(0 0 {en_at} 0 {en_at + 100p} {vdd})
Vfast fast 0 pwl(0 {vdd} {fast_at} {vdd} {fast_at + 100p} 0)

* trim code
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}

* front end as placed in atrium_rx
Vdd vdd 0 {vdd}
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Xnpath vin_p vin_n vout_p vout_n lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn 0 npath
Xtrim vin_p vin_n trim3 trim2 trim1 trim0 0 trim_bank
Xpipe bb_ip bb_in bb_qp bb_qn vout_p vout_n lo1 lo2 lo3 lo4 vdd 0 0 0
+ pb_ip pb_in pb_qp pb_qn tap_ip tap_in tap_qp tap_qn 0 vdd pipeline
Xbias en vreg vmid vdd 0 gmc_bias
Xgmc tap_ip tap_in tap_qp tap_qn out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc

* macro routing and loads, as in atrium_rx and the receiver fixture
Cw_lo1 lo1 0 15f
Cw_lo2 lo2 0 15f
Cw_lo3 lo3 0 15f
Cw_lo4 lo4 0 15f
Cw_clk_seq clk_seq 0 30f $ rx_seq clock input and its route
Cw_vmid vmid 0 5f
Cw_vin_p vin_p 0 10f
Cw_vin_n vin_n 0 10f
Cw_vout_p vout_p 0 20f
Cw_vout_n vout_n 0 20f
Cload_ip out_ip 0 1p
Cload_in out_in 0 1p
Cload_qp out_qp 0 1p
Cload_qn out_qn 0 1p

.control
set num_threads=1
save v(rf) v(src) v(pb_ip) v(pb_in) v(pb_qp) v(pb_qn)

* 100 ns window: 1, 39 and 41 periods of 10, 390 and 410 MHz
let t_start = 100n
let t_stop = 200n
let omega_upper = 2*pi*410e6
let omega_lower = 2*pi*390e6
let omega_if = 2*pi*10e6
set t_from = "$&t_start"
set t_to = "$&t_stop"

set failed = 0
set best_code = -1
set s11_best = 1e9
set balance_best = 0
set s11_code8 = 0

set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
if only_code >= 0
  set codes = ( "$&only_code" )
end
foreach c $codes
  alterparam code = $c
  reset
  tran 20p 200n 0 100p

  * kernels of the tones
  let t = time
  let v_in = v(rf)
  let i_in = (v(src) - v(rf))/50
  let bb_i = v(pb_ip) - v(pb_in)
  let bb_q = v(pb_qp) - v(pb_qn)
  let k_vuc = v_in*cos(omega_upper*t)
  let k_vus = v_in*sin(omega_upper*t)
  let k_iuc = i_in*cos(omega_upper*t)
  let k_ius = i_in*sin(omega_upper*t)
  let k_vlc = v_in*cos(omega_lower*t)
  let k_vls = v_in*sin(omega_lower*t)
  let k_ic = bb_i*cos(omega_if*t)
  let k_is = bb_i*sin(omega_if*t)
  let k_qc = bb_q*cos(omega_if*t)
  let k_qs = bb_q*sin(omega_if*t)

  * integrate every kernel, and flag any integral that fails
  set missing = 0
  foreach k k_vuc k_vus k_iuc k_ius k_vlc k_vls k_ic k_is k_qc k_qs
    let m_$k = 1e30
    meas tran m_$k integ $k from=$t_from to=$t_to
    if m_$k > 1e29
      set missing = 1
    end
  end

  if $missing = 0
    * S11 at 410 MHz from the complex pin voltage and current
    let gamma_a = m_k_vuc - 50*m_k_iuc
    let gamma_b = m_k_vus - 50*m_k_ius
    let gamma_c = m_k_vuc + 50*m_k_iuc
    let gamma_d = m_k_vus + 50*m_k_ius
    let s11 = 10*log10((gamma_a^2 + gamma_b^2)/(gamma_c^2 + gamma_d^2))

    * I + jQ at +10 MHz and -10 MHz, each over the pin voltage at its tone
    * A real tone's integral holds half its amplitude and a complex one's all of it.
    let upper_mag = sqrt((m_k_ic + m_k_qs)^2 + (m_k_qc - m_k_is)^2)
    let lower_mag = sqrt((m_k_ic - m_k_qs)^2 + (m_k_qc + m_k_is)^2)
    let pin_upper = 2*sqrt(m_k_vuc^2 + m_k_vus^2)
    let pin_lower = 2*sqrt(m_k_vlc^2 + m_k_vls^2)
    let gain_upper = 20*log10(upper_mag/pin_upper)
    let gain_lower = 20*log10(lower_mag/pin_lower)
    let balance = abs(gain_upper - gain_lower)
    echo "s11_db_c$c = $&s11"
    echo "balance_db_c$c = $&balance"
    echo "gain_upper_db_c$c = $&gain_upper"
    echo "gain_lower_db_c$c = $&gain_lower"

    if s11 < $s11_best
      set s11_best = "$&s11"
      set balance_best = "$&balance"
      set best_code = $c
    end
    if $c = 8
      set s11_code8 = "$&s11"
    end
  else
    echo "frontend: a measure failed at code $c"
    set failed = 1
  end
  destroy all
end

* Print the summary only when every code measured, so that a gap voids the run. A run of one
* code prints only its own figures, to be read beside the other fifteen runs.
if only_code >= 0
  echo "frontend: one code, no summary"
else
  if $failed = 0
    echo "best_code = $best_code"
    echo "s11_best_db = $s11_best"
    echo "balance_best_db = $balance_best"
    echo "s11_code8_db = $s11_code8"
  else
    echo "frontend: summary withheld"
  end
end
.endc
.end
