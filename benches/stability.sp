* stability.sp    Two-port stability of the lna with its transformer

* ==============================================================================
* Circuit
* ==============================================================================

Vdd      vdd       0         {vdd}
Iib      vdd       ibias     50u

* The PTAT share for the splitter is parked at vdd.
Xlna     rf_in     col       tap       feed      base      ibias     vdd       vdd       0         lna
Xtx      col       tap       base      feed      0         transformer

* The lna input is AC-coupled inside the cell, so port 1 sits on rf_in
* directly. Port 2 reaches the collector through a bench DC block to keep
* the operating point.
V1       rf_in     0         dc 0 ac 1 portnum 1 z0 50
V2       port2     0         dc 0 ac 0 portnum 2 z0 50
Cblock   port2     col       1n

* ==============================================================================
* Analyses
* ==============================================================================

.control
set num_threads=1
op
let collector_v = v(col)
print collector_v
sp lin 300 0.1e9 30e9 0
write stability.raw s_1_1 s_1_2 s_2_1 s_2_2
rusage time
.endc

.end
