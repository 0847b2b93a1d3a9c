Template generator loaded by the quad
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
Iib   vdd      ibias 50u

Vclk  clk_src  0     pulse(0 {vdd} {launch} 50p 50p {period/2-50p} {period})
Rclk  clk_src  clk   100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xtemplate clk lo_p lo_n ibias vdd 0 template_generator

* ------------------------------------------------------------------------------
* Multiplier and integrator as the load, on their own supply
* ------------------------------------------------------------------------------

* The window opens 0.4 ns before each clock edge and closes 1.4 ns after it, so
* the quad is on wherever the template's main lobe falls at any corner, and the
* quad sources have settled from the window's own step before the template
* starts. The RF port sits at the splitter's output level behind its 150 ohm
* loads.
Vcore vcore    0     {vdd}
Iibm  vcore    ib_mult 50u
Iibi  vcore    ib_int  50u
Vrf   rf_dc    0     {vdd - 0.3}
Rrfp  rf_dc    rf_p  150
Rrfn  rf_dc    rf_n  150
Vwin  win_src  0     pulse(0 {vdd} {launch - 0.4n} 50p 50p 1.8n {period})
Rwin  win_src  window 100
Vdump dump_src 0     pulse({vdd} 0 {launch - 0.6n} 100p 100p 2.2n {period})
Rdump dump_src dump  100

Xmult rf_p rf_n lo_p lo_n window out_p out_n rf_bias lo_bias ib_mult vcore 0 multiplier
Xint  out_p out_n window dump rf_bias lo_bias cm_loop cm_loop vcm vcm ib_int vcore 0 integrator

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The run stops 0.2 ns after the falling-edge check, which is the last measurement.
.save v(clk) v(vdd) v(lo_p) v(lo_n) i(Vdd)
.tran 1p {launch + 1.5*period + 2.2n} 0 2p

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

* Supply over the whole period around the second template
let t_from = 1n + 9.091n / 2
let t_to   = t_from + 9.091n
meas tran i_avg avg i(Vdd) from=$&t_from to=$&t_to

* Figures
let peak_diff_mv    = peak * 1000
let cm_up           = abs(cm_high - cm_rest)
let cm_down         = abs(cm_low - cm_rest)
let cm_excursion_mv = (cm_up + cm_down + abs(cm_up - cm_down)) * 500
let lobe_start_ps   = (t_zero_a - t_clk) * 1e12
let lobe_end_ps     = (t_zero_b - t_clk) * 1e12
let lobe_width_ps   = (t_zero_b - t_zero_a) * 1e12
let sidelobe_ratio  = (abs(lobe_a) + abs(lobe_b) + abs(abs(lobe_a) - abs(lobe_b))) / (2 * peak)
let latency_ps      = (t_peak - t_clk) * 1e12
let supply_ua       = -i_avg * 1e6
let power_mw        = -i_avg * supply * 1000
let falling_edge_mv = (abs(fall_high) + abs(fall_low) + abs(abs(fall_high) - abs(fall_low))) * 500

echo peak_diff_mv = $&peak_diff_mv
echo cm_excursion_mv = $&cm_excursion_mv
echo lobe_start_ps = $&lobe_start_ps
echo lobe_end_ps = $&lobe_end_ps
echo lobe_width_ps = $&lobe_width_ps
echo sidelobe_ratio = $&sidelobe_ratio
echo latency_ps = $&latency_ps
echo supply_ua = $&supply_ua
echo power_mw = $&power_mw
echo falling_edge_mv = $&falling_edge_mv
rusage time
.endc

.end
