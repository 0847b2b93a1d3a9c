Quad current in hold against the RF current
* ==============================================================================
* hold.sp    Quad current left in hold, as a share of the RF current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Iibi     vdd   ibi   50u

* ------------------------------------------------------------------------------
* Hold: window low, dump low, template and RF at rest
* ------------------------------------------------------------------------------

Vwin     wins  0     0
Rwin     wins  window 100
Vdump    dumps 0     0
Rdump    dumps dump  100
Vrf      rfs   0     {vdd-0.3}
Rrfp     rfs   rf_p  150
Rrfn     rfs   rf_n  150
Vlo      los   0     {vdd/2}
XClop    los   lo_p  cap_cmim w=16u l=16u
XClon    los   lo_n  cap_cmim w=16u l=16u

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xmul     rf_p rf_n lo_p lo_n window x_p x_n rfb lob ibm vdd 0 multiplier
Xint     x_p x_n window dump rfb lob cmr cmr vcm vcm ibi vdd 0 integrator

* the held x nodes at their lowest level in hold, where the quad's drain pulls
* hardest
Vxp      x_p   0     0.5
Vxn      x_n   0     0.5

.control
op
let iquad = @n.xmul.xmqa1.nsg13_lv_nmos[ids] + @n.xmul.xmqa2.nsg13_lv_nmos[ids]
+         + @n.xmul.xmqb1.nsg13_lv_nmos[ids] + @n.xmul.xmqb2.nsg13_lv_nmos[ids]
let irf = @n.xmul.xmrfp.nsg13_lv_nmos[ids] + @n.xmul.xmrfn.nsg13_lv_nmos[ids]
let quad_hold_pct = 100*iquad/irf
let rf_current_ma = 1000*irf
let source_margin_mv = 1000*(v(xmul.dp) - v(lob))
echo "quad_hold_pct = $&quad_hold_pct"
echo "rf_current_ma = $&rf_current_ma"
echo "source_margin_mv = $&source_margin_mv"
rusage time
.endc

.end
