Headroom of the multiplier and integrator stack at idle and at the template peak
* ==============================================================================
* headroom.sp    Stack headroom at idle and at the template peak
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Iibi     vdd   ibi   50u

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* symbol 1 (peak 5.8 ns) is quiet and gives the idle point in its window; symbol
* 2 (RF peak 14.891 ns) carries the pulse and template and gives the peak point
Vwin     wins  0     pwl(0 0 5.575n 0 5.625n {vdd} 5.975n {vdd} 6.025n 0
+                        14.666n 0 14.716n {vdd} 15.066n {vdd} 15.116n 0)
Rwin     wins  window 100
Vdump    dumps 0     pwl(0 {vdd} 3n {vdd} 3.1n 0 7.75n 0 7.85n {vdd} 11.75n {vdd} 11.85n 0)
Rdump    dumps dump  100

* ------------------------------------------------------------------------------
* Splitter stand-in: 150 ohm at vdd - 0.3 V, about 0.35 V differential at the port
* ------------------------------------------------------------------------------

.param srf = 40p
.param arf = 0.225
.param t2  = 14.891n
Brfp     rfsp  0     v = {vdd} - 0.3 + arf*(1 - ((time-t2)/srf)^2)*exp(-0.5*((time-t2)/srf)^2)
Brfn     rfsn  0     v = {vdd} - 0.3 - arf*(1 - ((time-t2)/srf)^2)*exp(-0.5*((time-t2)/srf)^2)
Rrfp     rfsp  rf_p  150
Rrfn     rfsn  rf_n  150

* ------------------------------------------------------------------------------
* Template generator
* ------------------------------------------------------------------------------

* One clock edge launches the symbol 2 template. tclk starts as a guess and
* is moved in the control section by the measured latency, so the main lobe
* at the quad gates meets the RF peak, as the receiver's probe aligns them.
.param tclk = 14.2n
Iibt     vdd   ibt   50u
Vclk     clks  0     pwl(0 0 {tclk} 0 {tclk+50p} {vdd})
Rclk     clks  clk   100
Xtmpl    clk lo_p lo_n ibt vdd 0 template_generator

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xmul     rf_p rf_n lo_p lo_n window x_p x_n rfb lob ibm vdd 0 multiplier
Xint     x_p x_n window dump rfb lob cmr cmr vcm vcm ibi vdd 0 integrator

* comparator input stand-in
XMcp     cdp   x_p   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcn     cdn   x_n   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcp      vdd   cdp   10k
Rcn      vdd   cdn   10k
Ict      ctail 0     20u
Cwcp     x_p   0     20f
Cwcn     x_n   0     20f

.control
* latency pass, then the clock edge is moved so the main lobe meets the RF peak
save v(lo_p) v(lo_n)
tran 2p 15.4n 13.9n
let dlo = v(lo_p) - v(lo_n)
meas tran lobe max dlo from=14.3n to=15.4n
let level = 0.95*lobe
meas tran lobe_rise when dlo=$&level rise=1 from=14.3n
meas tran lobe_fall when dlo=$&level fall=1 from=14.3n
let latency = 0.5*(lobe_rise + lobe_fall) - 14.2n
let tnew = 14.891n - latency
let latency_ps = 1e12*latency
echo "latency_ps = $&latency_ps"
alterparam tclk = $&tnew
reset

save v(x_p) v(x_n) v(lo_p) v(lo_n)
save @n.xmul.xmrfp.nsg13_lv_nmos[vds] @n.xmul.xmrfp.nsg13_lv_nmos[vdss]
save @n.xmul.xmrfn.nsg13_lv_nmos[vds] @n.xmul.xmrfn.nsg13_lv_nmos[vdss]
save @n.xmul.xmqa1.nsg13_lv_nmos[vds] @n.xmul.xmqa1.nsg13_lv_nmos[vdss]
save @n.xmul.xmqa2.nsg13_lv_nmos[vds] @n.xmul.xmqa2.nsg13_lv_nmos[vdss]
save @n.xmul.xmqb1.nsg13_lv_nmos[vds] @n.xmul.xmqb1.nsg13_lv_nmos[vdss]
save @n.xmul.xmqb2.nsg13_lv_nmos[vds] @n.xmul.xmqb2.nsg13_lv_nmos[vdss]
save @n.xint.xmsxp.nsg13_lv_pmos[vds] @n.xint.xmsxp.nsg13_lv_pmos[vdss]
save @n.xint.xmsxn.nsg13_lv_pmos[vds] @n.xint.xmsxn.nsg13_lv_pmos[vdss]
save @n.xint.xmlp.nsg13_lv_pmos[vds] @n.xint.xmlp.nsg13_lv_pmos[vdss]
save @n.xint.xmln.nsg13_lv_pmos[vds] @n.xint.xmln.nsg13_lv_pmos[vdss]
tran 2p 15.2n
let m_rf_p = 1000*(abs(@n.xmul.xmrfp.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmrfp.nsg13_lv_nmos[vdss]))
meas tran rf_p_idle_mv find m_rf_p at=5.90n
meas tran rf_p_peak_mv find m_rf_p at=14.891n
let m_rf_n = 1000*(abs(@n.xmul.xmrfn.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmrfn.nsg13_lv_nmos[vdss]))
meas tran rf_n_idle_mv find m_rf_n at=5.90n
meas tran rf_n_peak_mv find m_rf_n at=14.891n
let m_quad_a1 = 1000*(abs(@n.xmul.xmqa1.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmqa1.nsg13_lv_nmos[vdss]))
meas tran quad_a1_idle_mv find m_quad_a1 at=5.90n
meas tran quad_a1_peak_mv find m_quad_a1 at=14.891n
let m_quad_a2 = 1000*(abs(@n.xmul.xmqa2.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmqa2.nsg13_lv_nmos[vdss]))
meas tran quad_a2_idle_mv find m_quad_a2 at=5.90n
meas tran quad_a2_peak_mv find m_quad_a2 at=14.891n
let m_quad_b1 = 1000*(abs(@n.xmul.xmqb1.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmqb1.nsg13_lv_nmos[vdss]))
meas tran quad_b1_idle_mv find m_quad_b1 at=5.90n
meas tran quad_b1_peak_mv find m_quad_b1 at=14.891n
let m_quad_b2 = 1000*(abs(@n.xmul.xmqb2.nsg13_lv_nmos[vds]) - abs(@n.xmul.xmqb2.nsg13_lv_nmos[vdss]))
meas tran quad_b2_idle_mv find m_quad_b2 at=5.90n
meas tran quad_b2_peak_mv find m_quad_b2 at=14.891n
let m_cascode_p = 1000*(abs(@n.xint.xmsxp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmsxp.nsg13_lv_pmos[vdss]))
meas tran cascode_p_idle_mv find m_cascode_p at=5.90n
meas tran cascode_p_peak_mv find m_cascode_p at=14.891n
let m_cascode_n = 1000*(abs(@n.xint.xmsxn.nsg13_lv_pmos[vds]) - abs(@n.xint.xmsxn.nsg13_lv_pmos[vdss]))
meas tran cascode_n_idle_mv find m_cascode_n at=5.90n
meas tran cascode_n_peak_mv find m_cascode_n at=14.891n
let m_load_p = 1000*(abs(@n.xint.xmlp.nsg13_lv_pmos[vds]) - abs(@n.xint.xmlp.nsg13_lv_pmos[vdss]))
meas tran load_p_idle_mv find m_load_p at=5.90n
meas tran load_p_peak_mv find m_load_p at=14.891n
let m_load_n = 1000*(abs(@n.xint.xmln.nsg13_lv_pmos[vds]) - abs(@n.xint.xmln.nsg13_lv_pmos[vdss]))
meas tran load_n_idle_mv find m_load_n at=5.90n
meas tran load_n_peak_mv find m_load_n at=14.891n
let dlo = v(lo_p) - v(lo_n)
let vc = 0.5*(v(x_p) + v(x_n))
meas tran tpk find dlo at=14.891n
let template_mv = 1000*tpk
meas tran x_cm_idle find vc at=5.90n
meas tran x_cm_peak find vc at=14.891n
let x_cm_idle_mv = 1000*x_cm_idle
let x_cm_peak_mv = 1000*x_cm_peak
echo "template_mv = $&template_mv"
echo "x_cm_idle_mv = $&x_cm_idle_mv"
echo "x_cm_peak_mv = $&x_cm_peak_mv"
let margins = vector(20)
let margins[0] = rf_p_idle_mv
let margins[1] = rf_p_peak_mv
let margins[2] = rf_n_idle_mv
let margins[3] = rf_n_peak_mv
let margins[4] = quad_a1_idle_mv
let margins[5] = quad_a1_peak_mv
let margins[6] = quad_a2_idle_mv
let margins[7] = quad_a2_peak_mv
let margins[8] = quad_b1_idle_mv
let margins[9] = quad_b1_peak_mv
let margins[10] = quad_b2_idle_mv
let margins[11] = quad_b2_peak_mv
let margins[12] = cascode_p_idle_mv
let margins[13] = cascode_p_peak_mv
let margins[14] = cascode_n_idle_mv
let margins[15] = cascode_n_peak_mv
let margins[16] = load_p_idle_mv
let margins[17] = load_p_peak_mv
let margins[18] = load_n_idle_mv
let margins[19] = load_n_peak_mv
let vds_margin_min_mv = vecmin(margins)
echo "vds_margin_min_mv = $&vds_margin_min_mv"
rusage time
.endc

.end
