* ==============================================================================
* receiver.sp    UWB receive front end, top cell
* ==============================================================================

.subckt receiver rf_in clk_template window dump iref out_p out_n vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias    iref     ib_lna   ib_split ib_tmpl  ib_mult  ib_int   vdd      vss      bias

* ------------------------------------------------------------------------------
* RF path
* ------------------------------------------------------------------------------

* The LNA inverts. The splitter's outputs are taken in this order so that a
* positive pulse at rf_in leaves out_p above out_n.
Xlna     rf_in    lna_out  lna_feed lna_base ib_lna   vdd      vss      lna
Xtx      lna_out  vdd      lna_base lna_feed vss      transformer
Xsplit   lna_out  rf_n     rf_p     ib_split vdd      vss      splitter

* ------------------------------------------------------------------------------
* Template and correlator
* ------------------------------------------------------------------------------

Xtmpl    clk_template lo_p lo_n ib_tmpl vdd vss template_generator
Xmult    rf_p     rf_n     lo_p     lo_n     window   out_p    out_n    rf_bias  lo_bias  ib_mult  vdd  vss  multiplier
Xint     out_p    out_n    window   dump     rf_bias  lo_bias  cm_loop  cm_loop  vcm      vcm      ib_int   vdd  vss  integrator

.ends receiver
