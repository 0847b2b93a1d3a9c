* ==============================================================================
* splitter.sp    Source-coupled pair, single-ended to differential
* ==============================================================================

.subckt splitter in out_p out_n ibias vdd vss

* input pair
XM1      out_n    in       tail     vss      sg13_lv_nmos w=160u l=0.13u ng=40 as=28.8p ad=28.8p ps=222u pd=222u           ; 28 mS at 2.4 mA
XM2      out_p    gate_n   tail     vss      sg13_lv_nmos w=160u l=0.13u ng=40 as=28.8p ad=28.8p ps=222u pd=222u           ; matches XM1

* loads
XR1      vdd      out_n    vss      rppd w=4u l=1.76u              ; about 120 ohm, 0.3 V at 2.4 mA
XR2      vdd      out_p    vss      rppd w=4u l=1.76u              ; matches XR1

* low-pass to the second gate
XRf      in       gate_n   vss      rppd w=0.5u l=19u              ; about 10 kohm
XCf      gate_n   vss      cap_cmim w=25.8u l=25.8u                ; 1 pF, corner near 16 MHz

* tail mirror
XM3      ibias    ibias    vss      vss      sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=11.36u pd=11.36u         ; ibias at 0.4 to 0.5 V
XM4      tail     ibias    vss      vss      sg13_lv_nmos w=752u l=0.5u ng=188 as=127.84p ad=127.84p ps=947.52u pd=947.52u ; 94:1, 4.8 mA at a 0.26 to 0.42 V tail

* estimated wiring
Cw_in    in       vss      10f
Cw_p     out_p    vss      10f
Cw_n     out_n    vss      10f
Cw_tail  tail     vss      10f

.ends splitter
