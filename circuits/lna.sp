* ==============================================================================
* lna.sp    Transformer-feedback npn13G2 input stage
* ==============================================================================
*
* The transformer is a separate cell. Its primary runs from out to vdd and its
* secondary from base to feed, dotted ends at out and base.

.subckt lna rf_in out feed base ibias vdd vss

* input coupling and base feed
XCin     rf_in    feed     cap_cmim w=70u l=70u                    ; 7.4 pF, under 3 ohm at 10.6 GHz so the match is left to Cbe
XRb      nbias    feed     vss      rppd w=0.5u l=5u               ; 2.6 kohm, adds about 0.1 dB of noise

* input device
XQ1      out      base     vss      vss      npn13G2 Nx=8          ; largest Nx, lowest base resistance
XCbe     base     vss      cap_cmim w=26u l=26u                    ; 1.0 pF, lowers the input Q for a match across 3.1 to 10.6 GHz

* bias mirror, ibias folded up to vdd
XMn1     ibias    ibias    vss      vss      sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=11.36u pd=11.36u           ; ibias at 0.4 to 0.5 V
XMn2     pgate    ibias    vss      vss      sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=11.36u pd=11.36u           ; 1:1
XMp1     pgate    pgate    vdd      vdd      sg13_lv_pmos w=60u l=0.5u ng=12 as=20.4p ad=20.4p ps=82.2u pd=82.2u         ; wide for low saturation voltage
XMp2     nbias    pgate    vdd      vdd      sg13_lv_pmos w=480u l=0.5u ng=96 as=163.2p ad=163.2p ps=656u pd=656u        ; 8:1, 400 uA with 0.15 V of VDS at slow_cold

* diode reference
* XR2 drops the diode's base current times 8 Rb, so the base current of XQ1 in
* XRb is cancelled and the 8:1 area ratio holds over beta.
XQ2      nbias    qbase    vss      vss      npn13G2 Nx=1          ; 1/8 of XQ1 at equal current density
XR2      nbias    qbase    vss      rppd w=0.5u l=40u              ; 8 x XRb
XCdec    nbias    vss      cap_cmim w=30u l=30u                    ; 1.35 pF, AC ground for XRb

* estimated wiring
Cw_in    rf_in    vss      10f
Cw_feed  feed     vss      5f
Cw_base  base     vss      5f
Cw_out   out      vss      10f

.ends lna
