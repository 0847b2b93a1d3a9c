Core of the correlator: held output against Q/C, drift and carry
* ==============================================================================
* core.sp    Held output of multiplier and integrator against Q/C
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

* symbol 1 peak at 5.8 ns with signal, symbol 2 peak at 14.891 ns without;
* dump is low at 0 s, so the operating point and .ac are taken in the hold state
Vwin     wins  0     pwl(0 0 5.575n 0 5.625n {vdd} 5.975n {vdd} 6.025n 0
+                        14.666n 0 14.716n {vdd} 15.066n {vdd} 15.116n 0)
Rwin     wins  window 100
Vdump    dumps 0     pwl(0 0 0.1n 0 0.2n {vdd} 3n {vdd} 3.1n 0
+                        7.75n 0 7.85n {vdd} 11.75n {vdd} 11.85n 0)
Rdump    dumps dump  100

* ------------------------------------------------------------------------------
* Splitter stand-in: 150 ohm at vdd - 0.3 V, about 0.35 V differential at the port
* ------------------------------------------------------------------------------

.param srf = 40p
.param arf = 0.225
Brfp     rfsp  0     v = {vdd} - 0.3 + arf*(1 - ((time-5.8n)/srf)^2)*exp(-0.5*((time-5.8n)/srf)^2)
Brfn     rfsn  0     v = {vdd} - 0.3 - arf*(1 - ((time-5.8n)/srf)^2)*exp(-0.5*((time-5.8n)/srf)^2)
Rrfp     rfsp  rf_p  150
Rrfn     rfsn  rf_n  150

* ------------------------------------------------------------------------------
* Template stand-in: second-derivative Gaussian, sigma 33 ps, through cap_cmim
* ------------------------------------------------------------------------------

* 40 ps later than the RF source, the delay found by a sweep for the largest
* held output (the RF port and gate lag their source by about that much)
.param slo = 33p
.param alo = 0.31
.param t1  = 5.84n
.param t2  = 14.931n
Blop     lops  0     v = {vdd/2} + alo*((1 - ((time-t1)/slo)^2)*exp(-0.5*((time-t1)/slo)^2)
+                                     + (1 - ((time-t2)/slo)^2)*exp(-0.5*((time-t2)/slo)^2))
Blon     lons  0     v = {vdd/2} - alo*((1 - ((time-t1)/slo)^2)*exp(-0.5*((time-t1)/slo)^2)
+                                     + (1 - ((time-t2)/slo)^2)*exp(-0.5*((time-t2)/slo)^2))
Rlop     lops  lopd  20
Rlon     lons  lond  20
XClop    lopd  lo_p  cap_cmim w=16u l=16u
XClon    lond  lo_n  cap_cmim w=16u l=16u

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

* hold-state capacitance probe; 1 Gohm only gives the floating x a DC level
Iacp     0     x_p   dc 0 ac 1
Iacn     0     x_n   dc 0 ac 1 180
Rdcp     x_p   xdc   1g
Rdcn     x_n   xdc   1g
Vxdc     xdc   0     0.65

.control
save v(x_p) v(x_n) i(vdd) @n.xmul.xmqa1.nsg13_lv_nmos[ids] @n.xmul.xmqa2.nsg13_lv_nmos[ids]
+    @n.xmul.xmqb1.nsg13_lv_nmos[ids] @n.xmul.xmqb2.nsg13_lv_nmos[ids]

* capacitance of each x node for a differential charge, in the hold state
ac lin 3 50meg 200meg
let cnode = 2/(2*pi*frequency*abs(v(x_p)-v(x_n)))
meas ac cx find cnode at=100meg
let cx_ff = 1e15*cx
echo "cx_ff = $&cx_ff"
set cxval = $&cx

tran 2p 16.2n
let vd = v(x_p) - v(x_n)
let vc = 0.5*(v(x_p) + v(x_n))
let iq = @n.xmul.xmqa1.nsg13_lv_nmos[ids] + @n.xmul.xmqb2.nsg13_lv_nmos[ids]
+      - @n.xmul.xmqa2.nsg13_lv_nmos[ids] - @n.xmul.xmqb1.nsg13_lv_nmos[ids]

* symbol 1: charge the quad delivers until the dummies have taken the RF
* current back, against the held output at the strobe, so any leak in hold
* shows as error
meas tran q integ iq from=5.5n to=6.3n
meas tran vstart find vd at=5.5n
meas tran vclosed find vd at=6.3n
meas tran vheld find vd at=6.8n
meas tran vdump find vd at=7.7n
let held_mv = 1000*(vheld - vstart)
let expected_mv = 1000*q/$cxval
let held_error_pct = 100*(held_mv/expected_mv - 1)
let q_fc = 1e15*q
echo "q_fc = $&q_fc"
echo "held_mv = $&held_mv"
echo "expected_mv = $&expected_mv"
echo "held_error_pct = $&held_error_pct"
let hold_droop_pct = 100*(vheld/vclosed - 1)
let dump_droop_pct = 100*(vdump/vclosed - 1)
echo "hold_droop_pct = $&hold_droop_pct"
echo "dump_droop_pct = $&dump_droop_pct"

* symbol 2 without signal: carry before the window, common-mode drift to the strobe
meas tran vcarry find vd at=14.65n
meas tran cmbefore find vc at=14.65n
meas tran cmstrobe find vc at=15.891n
meas tran cmlow min vc from=14.65n to=15.891n
let carry_mv = 1000*vcarry
let drift_mv = 1000*(cmstrobe - cmbefore)
let dip_mv = 1000*(cmlow - cmbefore)
echo "carry_mv = $&carry_mv"
echo "drift_mv = $&drift_mv"
echo "dip_mv = $&dip_mv"

* supply current of both blocks over a symbol, less the bench's ibias and tail
let isup = -i(vdd)
meas tran isupavg avg isup from=5.0n to=14.091n
let supply_ma = 1000*isupavg - 0.12
echo "supply_ma = $&supply_ma"
rusage time
.endc

.end
