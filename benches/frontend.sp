* frontend.sp    Match and gain of transformer, lna and splitter

* ==============================================================================
* Circuit
* ==============================================================================

Vlna     vdd_lna   0         {vdd}
Vsplit   vdd_split 0         {vdd}
Iib_lna  vdd_lna   ib_lna    50u
Iib_spl  vdd_split ib_split  50u

Xlna     rf_in     col       feed      base      ib_lna    vdd_lna   0         lna
Xtx      col       vdd_lna   base      feed      0         transformer
Xsplit   col       rf_p      rf_n      ib_split  vdd_split 0         splitter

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

* Port 1 drives rf_in. Port 2 sits on an isolated dummy node because the
* .sp analysis needs two ports and only S11 is read here.
V1       rf_in     0         dc 0 ac 1 portnum 1 z0 50
V2       dummy     0         dc 0 ac 0 portnum 2 z0 50

* ==============================================================================
* Analyses
* ==============================================================================

.control
set num_threads=1

* DC currents
op
let lna_current_ma = (-i(vlna) + 50u) * 1e3
let splitter_current_ma = (-i(vsplit) + 50u) * 1e3
let collector_v = v(col)
let lna_ibias_v = v(ib_lna)
let splitter_ibias_v = v(ib_split)
let splitter_out_v = v(rf_p)
print lna_current_ma splitter_current_ma collector_v lna_ibias_v splitter_ibias_v splitter_out_v

* input match
sp lin 151 3.1e9 10.6e9 0
let s11_max_db = vecmax(db(s_1_1))
print s11_max_db

* gain from the input pin
ac lin 151 3.1e9 10.6e9
let gain_db = db((v(rf_p) - v(rf_n)) / v(rf_in))
let collector_db = db(v(col) / v(rf_in))
let gain_min_db = vecmin(gain_db)
let gain_collector_3p1ghz_db = collector_db[0]
let gain_collector_6p85ghz_db = collector_db[75]
let gain_collector_10p6ghz_db = collector_db[150]
print gain_min_db gain_collector_3p1ghz_db gain_collector_6p85ghz_db gain_collector_10p6ghz_db
rusage time
.endc

.end
