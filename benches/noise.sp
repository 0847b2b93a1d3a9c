* noise.sp    Noise figure of the front end to the multiplier input

* ==============================================================================
* Circuit
* ==============================================================================

* KLU gives wrong .noise results in this ngspice
.options sparse

Vdd      vdd       0         {vdd}
Iib_lna  vdd       ib_lna    50u
Iib_spl  vdd       ib_split  50u

Vsource  emf       0         dc 0 ac 1
Rsource  emf       rf_in     50

Xlna     rf_in     col       feed      base      ib_lna    vdd       0         lna
Xtx      col       vdd       base      feed      0         transformer
Xsplit   col       rf_p      rf_n      ib_split  vdd       0         splitter

* Multiplier and integrator as the load, in hold (window low, dump high)
Vcore    vcore     0         {vdd}
Iib_mult vcore     ib_mult   50u
Iib_int  vcore     ib_int    50u
Vwin     win_src   0         0
Rwin     win_src   window    100
Vdump    dump_src  0         {vdd}
Rdump    dump_src  dump      100
Xmult    rf_p      rf_n      lo_p      lo_n      window    out_p     out_n     rf_bias   lo_bias   ib_mult   vcore     0         multiplier
Xint     out_p     out_n     window    dump      rf_bias   lo_bias   cm_loop   cm_loop   vcm       vcm       ib_int    vcore     0         integrator

* ==============================================================================
* Analyses
* ==============================================================================

.control
set num_threads=1
op
noise v(rf_p, rf_n) vsource lin 151 3.1e9 10.6e9 1
setplot noise1
write noise.raw all
rusage time
.endc

.end
