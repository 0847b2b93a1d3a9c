Current mismatch of a quad pair and of the two PMOS loads
* ==============================================================================
* mismatch.sp    DC mismatch of one quad pair and the two loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Iibi     vdd   ibi   50u

* ------------------------------------------------------------------------------
* Window held open, template and RF at rest
* ------------------------------------------------------------------------------

Vwin     wins  0     {vdd}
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

* both x nodes held at one level, so each pair and the two loads see the same
* terminal voltages and differ only by their mismatch
Vxp      x_p   0     0.62
Vxn      x_n   0     0.62

.control
op
let ia1 = @n.xmul.xmqa1.nsg13_lv_nmos[ids]
let ia2 = @n.xmul.xmqa2.nsg13_lv_nmos[ids]
let ilp = @n.xint.xmlp.nsg13_lv_pmos[ids]
let iln = @n.xint.xmln.nsg13_lv_pmos[ids]
let quad_mismatch_pct = 200*(ia1 - ia2)/(ia1 + ia2)
let load_mismatch_pct = 200*(ilp - iln)/(ilp + iln)
let quad_current_ua = 0.5e6*(ia1 + ia2)
let load_current_ua = 0.5e6*(ilp + iln)
echo "quad_mismatch_pct = $&quad_mismatch_pct"
echo "load_mismatch_pct = $&load_mismatch_pct"
echo "quad_current_ua = $&quad_current_ua"
echo "load_current_ua = $&load_current_ua"
rusage time
.endc

.end
