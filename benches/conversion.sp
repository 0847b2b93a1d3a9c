Multiplier conversion gain with a running template
* ==============================================================================
* conversion.sp    Conversion gain of the multiplier, x held at common mode
* ==============================================================================

* RF and template are sines of one frequency. The gain is the magnitude of
* the DC differential output current per volt of differential RF, taken from
* a run with the template in phase and one with it a quarter period late, so
* delays inside the cell do not matter, less a run without RF. The quarter period is a delay rather
* than a phase, because a phase moves the template's level at the operating
* point and charges its coupling capacitors to a false bias.
.param freq = 6.25g
.param arf  = 0.02
.param alo  = 0.3
.param shift = 0
.param vx   = {0.55*vdd}

* ------------------------------------------------------------------------------
* Supply, bias and window
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Vwin     wins  0     {vdd}
Rwin     wins  window 100

* ------------------------------------------------------------------------------
* RF from the splitter's 150 ohm, template through its coupling capacitors
* ------------------------------------------------------------------------------

Vrfp     rfsp  0     dc {vdd-0.3} sin({vdd-0.3} {arf} {freq} 0 0 0)
Vrfn     rfsn  0     dc {vdd-0.3} sin({vdd-0.3} {-arf} {freq} 0 0 0)
Rrfp     rfsp  rf_p  150
Rrfn     rfsn  rf_n  150
Vlop     lops  0     dc {vdd/2} sin({vdd/2} {alo} {freq} {shift} 0 0)
Vlon     lons  0     dc {vdd/2} sin({vdd/2} {-alo} {freq} {shift} 0 0)
Rlop     lops  lopd  20
Rlon     lons  lond  20
XClop    lopd  lo_p  cap_cmim w=16u l=16u
XClon    lond  lo_n  cap_cmim w=16u l=16u

* ------------------------------------------------------------------------------
* Multiplier, x held by the bench
* ------------------------------------------------------------------------------

Xmul     rf_p rf_n lo_p lo_n window x_p x_n rfb lob ibm vdd 0 multiplier
Vxp      x_p   0     {vx}
Vxn      x_n   0     {vx}

.control
save i(vxp) i(vxn)

* average over eight periods after 1 ns of settling
tran 1p 2.28n
let idiff = i(vxp) - i(vxn)
meas tran iphase avg idiff from=1n to=2.28n
let icommon = -0.5*(i(vxp) + i(vxn))
meas tran iquad avg icommon from=1n to=2.28n

alterparam shift = 40p
reset
tran 1p 2.28n
let idiff = i(vxp) - i(vxn)
meas tran iquadrature avg idiff from=1n to=2.28n

* the template alone: its feedthrough, mixed with itself, is an offset and
* not gain
alterparam arf = 0
reset
tran 1p 2.28n
let idiff = i(vxp) - i(vxn)
meas tran ioffset avg idiff from=1n to=2.28n

* 0.04 V is the differential RF amplitude, 2 arf
let inphase = tran1.iphase - ioffset
let inquadrature = tran2.iquadrature - ioffset
let gain_ms = 1000*sqrt(inphase^2 + inquadrature^2)/0.04
let offset_ua = 1e6*ioffset
let quad_current_ma = 1000*tran1.iquad
echo "gain_ms = $&gain_ms"
echo "offset_ua = $&offset_ua"
echo "quad_current_ma = $&quad_current_ma"
rusage time
.endc

.end
