Integrator held output for a known differential charge
* ==============================================================================
* held.sp    Held output of the integrator per charge from the quad
* ==============================================================================

* The multiplier's schematic drives the drawn integrator with one correlated
* pulse. The charge is read from the quad's drain currents, so the figure is
* the integrator's own: the held output scaled to 60 fC, the design's
* correlation charge.
.include $ROOT/circuits/multiplier.sp

* ------------------------------------------------------------------------------
* Supply, bias and timing
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Iibi     vdd   ibi   50u

* pulse peak at 3.8 ns; dump ends at 3 ns, strobe at 4.8 ns
Vwin     wins  0     pwl(0 0 3.575n 0 3.625n {vdd} 3.975n {vdd} 4.025n 0)
Rwin     wins  window 100
Vdump    dumps 0     pwl(0 0 0.1n 0 0.2n {vdd} 2.9n {vdd} 3n 0)
Rdump    dumps dump  100

* ------------------------------------------------------------------------------
* Splitter and template stand-ins, as in the core bench
* ------------------------------------------------------------------------------

.param srf = 40p
.param arf = 0.225
.param t0  = 3.8n
Brfp     rfsp  0     v = {vdd} - 0.3 + arf*(1 - ((time-t0)/srf)^2)*exp(-0.5*((time-t0)/srf)^2)
Brfn     rfsn  0     v = {vdd} - 0.3 - arf*(1 - ((time-t0)/srf)^2)*exp(-0.5*((time-t0)/srf)^2)
Rrfp     rfsp  rf_p  150
Rrfn     rfsn  rf_n  150

.param slo = 33p
.param alo = 0.31
.param t1  = 3.84n
Blop     lops  0     v = {vdd/2} + alo*(1 - ((time-t1)/slo)^2)*exp(-0.5*((time-t1)/slo)^2)
Blon     lons  0     v = {vdd/2} - alo*(1 - ((time-t1)/slo)^2)*exp(-0.5*((time-t1)/slo)^2)
Rlop     lops  lopd  20
Rlon     lons  lond  20
XClop    lopd  lo_p  cap_cmim w=16u l=16u
XClon    lond  lo_n  cap_cmim w=16u l=16u

* ------------------------------------------------------------------------------
* Blocks and comparator load
* ------------------------------------------------------------------------------

Xmul     rf_p rf_n lo_p lo_n window x_p x_n rfb lob ibm vdd 0 multiplier
Xint     x_p x_n window dump rfb lob cmr cmr vcm vcm ibi vdd 0 integrator

XMcp     cdp   x_p   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcn     cdn   x_n   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcp      vdd   cdp   10k
Rcn      vdd   cdn   10k
Ict      ctail 0     20u
Cwcp     x_p   0     20f
Cwcn     x_n   0     20f

.control
save v(x_p) v(x_n) @n.xmul.xmqa1.nsg13_lv_nmos[ids] @n.xmul.xmqa2.nsg13_lv_nmos[ids]
+    @n.xmul.xmqb1.nsg13_lv_nmos[ids] @n.xmul.xmqb2.nsg13_lv_nmos[ids]
* A 5 ps step limit: with the drawn integrator, ngspice otherwise took
* 0.1 ns steps after the strobe and stopped at the final point with
* 'timestep too small'.
tran 2p 4.95n 0 5p
let vd = v(x_p) - v(x_n)
let iq = @n.xmul.xmqa1.nsg13_lv_nmos[ids] + @n.xmul.xmqb2.nsg13_lv_nmos[ids]
+      - @n.xmul.xmqa2.nsg13_lv_nmos[ids] - @n.xmul.xmqb1.nsg13_lv_nmos[ids]

* charge until the dummies have taken the RF current back, against the
* held output at the strobe
meas tran q integ iq from=3.5n to=4.3n
meas tran vstart find vd at=3.5n
meas tran vheld find vd at=4.8n
let q_fc = 1e15*q
let held_mv = 1000*(vheld - vstart)
let held_60fc_mv = 60*held_mv/q_fc
echo "q_fc = $&q_fc"
echo "held_mv = $&held_mv"
echo "held_60fc_mv = $&held_60fc_mv"
rusage time
.endc

.end
