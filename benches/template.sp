Template generator loaded by the quad stand-in
* ==============================================================================
* template.sp    Template generator loaded by the quad
* ==============================================================================

* Clock timing, repeated as numbers in the control section
.param period = 9.091n
.param launch = 1n

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

Vdd   vdd      0     {vdd}
Vref  quad_ref 0     0.95
Vqs   quad_s   0     0.3
Vqd   quad_d   0     0.65
Iib   vdd      ibias 50u

Vclk  clk_src  0     pulse(0 {vdd} {launch} 50p 50p {period/2-50p} {period})
Rclk  clk_src  clk   100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xtemplate clk lo_p lo_n ibias vdd 0 template_generator

* ------------------------------------------------------------------------------
* Quad stand-in, until the multiplier lands
* ------------------------------------------------------------------------------

* Stand-in for the multiplier: two quad gates per side, each side biased
* through about 20 kohm of rppd to the quad reference
XQP1 quad_d lo_p quad_s 0 sg13_lv_nmos w=80u l=0.28u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XQP2 quad_d lo_p quad_s 0 sg13_lv_nmos w=80u l=0.28u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XQN1 quad_d lo_n quad_s 0 sg13_lv_nmos w=80u l=0.28u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XQN2 quad_d lo_n quad_s 0 sg13_lv_nmos w=80u l=0.28u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XRP  lo_p quad_ref 0 rppd w=0.5u l=38u
XRN  lo_n quad_ref 0 rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(clk) v(vdd) v(lo_p) v(lo_n) i(Vdd)
.tran 1p {launch + 3*period + 0.2n} 0 2p

.control
run

let diff   = v(lo_p) - v(lo_n)
let common = (v(lo_p) + v(lo_n)) / 2
let supply = mean(v(vdd))
let half   = supply / 2
let tedge  = 1n + 9.091n
let tend   = tedge + 2n

* Second template
meas tran t_clk when v(clk)=$&half rise=2
meas tran peak  max diff from=$&tedge to=$&tend
meas tran t_peak max_at diff from=$&tedge to=$&tend
let t_late = t_peak + 0.4n
meas tran t_zero_a when diff=0 rise=last from=$&tedge to=$&t_peak
meas tran t_zero_b when diff=0 fall=1 from=$&t_peak to=$&tend
meas tran lobe_a min diff from=$&tedge to=$&t_peak
meas tran lobe_b min diff from=$&t_peak to=$&t_late

* Common mode from just before the clock edge
let t_rest = tedge - 0.1n
meas tran cm_rest avg common from=$&t_rest to=$&tedge
meas tran cm_high max common from=$&tedge to=$&t_late
meas tran cm_low  min common from=$&tedge to=$&t_late

* Falling clock edge, which must launch nothing
let t_fall     = tedge + 9.091n / 2
let t_fall_end = t_fall + 2n
meas tran fall_high max diff from=$&t_fall to=$&t_fall_end
meas tran fall_low  min diff from=$&t_fall to=$&t_fall_end

* Supply over two whole periods around the second template
let t_from = 1n + 9.091n / 2
let t_to   = t_from + 2 * 9.091n
meas tran i_avg avg i(Vdd) from=$&t_from to=$&t_to

* Figures
let peak_diff_mv    = peak * 1000
let cm_up           = abs(cm_high - cm_rest)
let cm_down         = abs(cm_low - cm_rest)
let cm_excursion_mv = (cm_up + cm_down + abs(cm_up - cm_down)) * 500
let lobe_width_ps   = (t_zero_b - t_zero_a) * 1e12
let sidelobe_ratio  = (abs(lobe_a) + abs(lobe_b) + abs(abs(lobe_a) - abs(lobe_b))) / (2 * peak)
let latency_ps      = (t_peak - t_clk) * 1e12
let supply_ua       = -i_avg * 1e6
let power_mw        = -i_avg * supply * 1000
let falling_edge_mv = (abs(fall_high) + abs(fall_low) + abs(abs(fall_high) - abs(fall_low))) * 500

echo peak_diff_mv = $&peak_diff_mv
echo cm_excursion_mv = $&cm_excursion_mv
echo lobe_width_ps = $&lobe_width_ps
echo sidelobe_ratio = $&sidelobe_ratio
echo latency_ps = $&latency_ps
echo supply_ua = $&supply_ua
echo power_mw = $&power_mw
echo falling_edge_mv = $&falling_edge_mv
.endc

.end
