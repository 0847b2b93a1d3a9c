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

* Stand-in for the multiplier RF port until that cell exists
Cstand_p rf_p      0         150f
Cstand_n rf_n      0         150f

* ==============================================================================
* Analyses
* ==============================================================================

.control
set num_threads=1
op
noise v(rf_p, rf_n) vsource lin 151 3.1e9 10.6e9 1
setplot noise1
write noise.raw all
.endc

.end
