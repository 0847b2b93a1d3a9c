Loop gains of the common-mode feedback and vcm buffer loops
* ==============================================================================
* cmfb.sp    Phase margins of the CMFB replica loop and the vcm buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Iibm     vdd   ibm   50u
Iibi     vdd   ibi   50u

* ------------------------------------------------------------------------------
* Inputs at rest: window low, dump low, splitter and template stand-ins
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
Xint     x_p x_n window dump rfb lob cmr cms vcm vcs ibi vdd 0 integrator

* comparator input stand-in
XMcp     cdp   x_p   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcn     cdn   x_n   ctail 0   sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcp      vdd   cdp   10k
Rcn      vdd   cdn   10k
Ict      ctail 0     20u
Cwcp     x_p   0     20f
Cwcn     x_n   0     20f

* the held x nodes float in DC; 1 Gohm gives them a level
Rdcp     x_p   xdc   1g
Rdcn     x_n   xdc   1g
Vxdc     xdc   0     0.65

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

* series voltage injection between the replica drain (about 20 kohm) and the
* amplifier gate, where the driven side is far higher in impedance, so
* T = -v(cmr)/v(cms) holds at the closed-loop operating point
Vinj     cms   cmr   dc 0 ac 1

* the vcm buffer's loop is broken the same way, between its output, which
* drives the 25 pF reservoir and the dump switches, and its feedback gate
Vinjb    vcs   vcm   dc 0 ac 0

.control
save v(cmr) v(cms) v(vcm) v(vcs) v(vdd)
op
let supply = v(vdd)
set supply = "$&supply"
ac dec 40 1k 10g
let t = -v(cmr)/v(cms)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac phase_at_ugf find tph at=$&ugf
let phase_margin_deg = 180 + phase_at_ugf
let unity_gain_mhz = ugf/1e6
let loop_gain_db = 20*log10(tmag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_db = $&loop_gain_db"

* vcm buffer with the dump switches open, then closed onto the x nodes
alter @vinj[acmag] = 0
alter @vinjb[acmag] = 1
ac dec 40 1k 10g
let tb = -v(vcm)/v(vcs)
let tbmag = abs(tb)
let tbph = 180/pi*cph(tb)
meas ac ugf_open when tbmag=1 fall=1
meas ac phase_open find tbph at=$&ugf_open
let margin_open = 180 + phase_open
let vcm_unity_gain_mhz = ugf_open/1e6
echo "vcm_margin_open_deg = $&margin_open"
echo "vcm_unity_gain_mhz = $&vcm_unity_gain_mhz"
set margin_open = "$&margin_open"
alter vdump dc = $supply
ac dec 40 1k 10g
let tc = -v(vcm)/v(vcs)
let tcmag = abs(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_dump when tcmag=1 fall=1
meas ac phase_dump find tcph at=$&ugf_dump
let margin_dump = 180 + phase_dump
let vcm_phase_margin_deg = min($margin_open, margin_dump)
echo "vcm_margin_dump_deg = $&margin_dump"
echo "vcm_phase_margin_deg = $&vcm_phase_margin_deg"
rusage time
.endc

.end
