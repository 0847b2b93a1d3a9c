* ==============================================================================
* splitter.sp    Source-coupled pair, single-ended to differential
* ==============================================================================

.subckt splitter in out_p out_n ibias vdd vss

* input pair
XM1      out_n    in       tail     vss      sg13_lv_nmos w=240u l=0.13u ng=60 as=43.2p ad=43.2p ps=333u pd=333u           ; 31 mS at 2.6 mA, 11 uA/um
XM2      out_p    gate_n   tail     vss      sg13_lv_nmos w=240u l=0.13u ng=60 as=43.2p ad=43.2p ps=333u pd=333u           ; matches XM1

* loads
XR1      vdd      out_n    vss      rsil w=4u l=85u                ; 150 ohm, 0.39 V at 2.6 mA
XR2      vdd      out_p    vss      rsil w=4u l=85u                ; matches XR1

* low-pass to the second gate
XRf      in       gate_n   vss      rppd w=0.5u l=19u              ; about 10 kohm
XCf      gate_n   vss      cap_cmim w=25.8u l=25.8u                ; 1 pF, corner near 16 MHz

* tail mirror
* ibias takes the bench's 50 uA and the LNA's PTAT share of about 50 uA, so the
* tail rises about half as fast as absolute temperature.
XM3      ibias    ibias    vss      vss      sg13_lv_nmos w=24u l=0.5u ng=6 as=8.16p ad=8.16p ps=34.08u pd=34.08u         ; 100 uA
XM4      tail     ibias    vss      vss      sg13_lv_nmos w=1240u l=0.5u ng=310 as=210.8p ad=210.8p ps=1562.4u pd=1562.4u   ; 52:1, 5.2 mA, wide for VDSAT under 0.18 V

* estimated wiring
Cw_in    in       vss      10f
Cw_p     out_p    vss      10f
Cw_n     out_n    vss      10f
Cw_tail  tail     vss      10f

.ends splitter
