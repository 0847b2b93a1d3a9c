* ==============================================================================
* lna.sp    Transformer-feedback npn13G2 input stage
* ==============================================================================
*
* The transformer is a separate cell. Its primary runs from out to tap and its
* secondary from base to feed, dotted ends at out and base.

.subckt lna rf_in out tap feed base ibias vdd vss

* input coupling and base feed
XCin     rf_in    feed     cap_cmim w=89.4u l=89.4u                ; 12 pF, under 5 ohm at 3.1 GHz
XRsh     rf_in    vss      vss      rppd w=1u l=3.6u               ; 1 kohm, see below
XRb      nbias    feed     vss      rppd w=0.5u l=5u               ; 2.6 kohm, adds about 0.1 dB of noise
XCpad    rf_in    vss      cap_cmim w=6.7u l=6.7u                  ; 67 fF, turns the high band of the input back to 50 ohm

* The shunt resistor costs about 0.2 dB in band. It is placed because the
* input is almost purely reactive below 2 GHz while the resistive collector
* load keeps the gain up there, which otherwise takes mu below 1 near 0.7 GHz.

* primary damping
* The resistor at the primary's vdd tap carries the collector current. It keeps
* the collector load resistive, which holds the input resistance flat against
* the Miller current of Cjc, lifts the low-band gain, and lets mu exceed 1.
XRdamp   tap      vdd      vss      rppd w=40u l=3.5u              ; about 25 ohm, 0.16 V at 6.4 mA

* input devices
* Five Nx=10 devices instead of one Nx=4 to 8 device, so that the emitter
* junctions carry part of the input capacitance and the base resistance in
* front of the rest falls to under 2 ohm. More devices add Cjc and Ccs on out
* faster than they lower the noise.
XQ1      out      base     vss      vss      npn13G2 Nx=10         ; 1.2 mA each
XQ2      out      base     vss      vss      npn13G2 Nx=10         ; 1.2 mA each
XQ3      out      base     vss      vss      npn13G2 Nx=10         ; 1.2 mA each
XQ4      out      base     vss      vss      npn13G2 Nx=10         ; 1.2 mA each
XQ5      out      base     vss      vss      npn13G2 Nx=10         ; 1.2 mA each
XCbe     base     vss      cap_cmim w=17.9u l=17.9u                ; 0.48 pF, rest of the input capacitance for the match

* bias mirror, ibias folded up to vdd
XMn1     ibias    ibias    vss      vss      sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=11.36u pd=11.36u           ; ibias at 0.4 to 0.5 V
XMn2     pgate    ibias    vss      vss      sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=11.36u pd=11.36u           ; 1:1
XMp1     pgate    pgate    vdd      vdd      sg13_lv_pmos w=60u l=0.5u ng=12 as=20.4p ad=20.4p ps=82.2u pd=82.2u         ; wide for low saturation voltage
XMp2     nbias    pgate    vdd      vdd      sg13_lv_pmos w=145u l=0.5u ng=29 as=49.3p ad=49.3p ps=198.65u pd=198.65u    ; 29:12, 120 uA

* diode reference
* XR2 drops the diode's base current times 50 Rb, so the base current of the
* core in XRb is cancelled and the 50:1 area ratio holds over beta.
XQ6      nbias    qbase    vss      vss      npn13G2 Nx=1          ; 1/50 of the core at equal current density
XR2      nbias    qbase    vss      rppd w=0.5u l=250u             ; 50 x XRb
XCdec    nbias    vss      cap_cmim w=30u l=30u                    ; 1.35 pF, AC ground for XRb

* estimated wiring
Cw_in    rf_in    vss      10f
Cw_feed  feed     vss      5f
Cw_base  base     vss      10f
Cw_out   out      vss      20f

.ends lna
