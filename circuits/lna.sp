* ==============================================================================
* lna.sp    Transformer-feedback npn13G2 input stage
* ==============================================================================
*
* The transformer is a separate cell. Its primary runs from out to tap and its
* secondary from base to feed, dotted ends at out and base.

.subckt lna rf_in out tap feed base ibias iptat vdd vss

* input coupling and base feed
XCin     rf_in    feed     cap_cmim w=93.5u l=93.5u                ; 13 pF, under 4 ohm at 3.1 GHz
XRsh     rf_in    vss      vss      rsil w=0.5u l=20.5u            ; 290 ohm, see below
XRb      nbias    feed     vss      rppd w=0.5u l=5u               ; 2.6 kohm, adds about 0.1 dB of noise

* The input loop carries no capacitor beyond the devices' own, because every
* femtofarad at the base lowers the high-band gain in front of the splitter's
* noise. The match then leans on the shunt resistor, which adds the real part
* that the narrower input resonance lacks near 3.1 GHz and keeps mu above 1 at
* low frequency. It costs about 7 % of the added noise at 10.6 GHz.

* primary damping
* The resistor at the primary's vdd tap carries the collector current. It keeps
* the collector load resistive, which holds the input resistance flat against
* the Miller current of Cjc, lifts the low-band gain, and lets mu exceed 1. Its
* rsil spread (21 to 42 ohm over the corners) is part of the match budget.
XRdamp   tap      vdd      vss      rsil w=10u l=45u               ; 32 ohm, 0.19 V at 6 mA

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

* ------------------------------------------------------------------------------
* PTAT bias
* ------------------------------------------------------------------------------

* Two Widlar stages in cascade, each with no loop of its own, so the cell has
* one operating point and needs no start-up. Each stage gives VT ln(8 Iin/Iout)
* over its resistor. The second stage is fed from the first, whose own PTAT
* slope makes the second's close to proportional to absolute temperature. The
* resistors are rppd because the rsil coefficient of 3100 ppm/K cancels the VT
* slope. Note that ibias sits one VBE up, which leaves the bias block's PMOS
* output 0.24 V at slow_cold.
XQa1     ibias    ibias    vss      vss      npn13G2 Nx=1          ; 50 uA from the bench
XQb1     pdiode1  ibias    emit1    vss      npn13G2 Nx=8
XRptat1  emit1    vss      vss      rppd w=1u l=8u                 ; 2 kohm, 32 uA at 27 C
XMp1     pdiode1  pdiode1  vdd      vdd      sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=54.8u pd=54.8u            ; 0.8 uA/um
XMp2     qa2      pdiode1  vdd      vdd      sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=54.8u pd=54.8u            ; 1:1
XQa2     qa2      qa2      vss      vss      npn13G2 Nx=1
XQb2     pdiode2  qa2      emit2    vss      npn13G2 Nx=8
XRptat2  emit2    vss      vss      rppd w=1u l=12u                ; 3 kohm, 21 uA at 27 C
XMp3     pdiode2  pdiode2  vdd      vdd      sg13_lv_pmos w=25u l=1u ng=5 as=8.5p ad=8.5p ps=34.25u pd=34.25u            ; 0.8 uA/um

* outputs
XMp4     nbias    pdiode2  vdd      vdd      sg13_lv_pmos w=150u l=1u ng=30 as=51p ad=51p ps=205.5u pd=205.5u            ; 6:1, 125 uA at 27 C
XMp5     iptat    pdiode2  vdd      vdd      sg13_lv_pmos w=60u l=1u ng=12 as=20.4p ad=20.4p ps=82.2u pd=82.2u           ; 12:5, 52 uA to the splitter at 27 C

* diode reference
* XR2 drops the diode's base current times 50 Rb, so the base current of the
* core in XRb is cancelled and the 50:1 area ratio holds over beta. The core's
* base current still comes out of XMp4, so the core carries 1/(1 + 50/beta) of
* the ratio, about 8 % less at slow_hot than at typical.
XQ6      nbias    qbase    vss      vss      npn13G2 Nx=1          ; 1/50 of the core at equal current density
XR2      nbias    qbase    vss      rppd w=0.5u l=250u             ; 50 x XRb
XCdec    nbias    vss      cap_cmim w=30u l=30u                    ; 1.35 pF, AC ground for XRb

* estimated wiring
Cw_in    rf_in    vss      10f
Cw_feed  feed     vss      5f
Cw_base  base     vss      10f
Cw_out   out      vss      20f

.ends lna
