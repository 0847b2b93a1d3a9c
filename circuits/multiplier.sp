* ==============================================================================
* multiplier.sp    Window-steered Gilbert quad with RF pair
* ==============================================================================

.subckt multiplier rf_p rf_n lo_p lo_n window x_p x_n rf_bias lo_bias ibias vdd vss

* ------------------------------------------------------------------------------
* RF reference
* ------------------------------------------------------------------------------

* RF device replica at 1/20 with 20x degeneration; 50 uA sets 1 mA per RF device
XMrref   ibias ibias sref  vss sg13_lv_nmos w=5u   l=0.13u ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u
XRrref   sref  vss   vss   rsil w=0.5u l=12u
* RC filter keeps RF kickback out of the replica
XRrfilt  ibias rf_bias vss rppd w=1u l=8u
XCrf     rf_bias vss cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Quad reference
* ------------------------------------------------------------------------------

* mirror of the RF replica, 50 uA into a PMOS diode; L = 1 um for a quiet mirror
XMmir    pref  ibias smir  vss sg13_lv_nmos w=5u   l=0.13u ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u
XRmir    smir  vss   vss   rsil w=0.5u l=12u
XMpref   pref  pref  vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=2  as=1.36p ad=0.96p ps=10.7u pd=5.5u
XMpquad  lo_bias pref vdd  vdd sg13_lv_pmos w=8u   l=1u    ng=2  as=1.36p ad=0.96p ps=10.7u pd=5.5u

* quad replica at the quad density (6.25 uA/um) under a 0.36 V resistor margin,
* so the quad sources sit near 0.27 V whatever the threshold
XRmargin lo_bias qref vss  rppd w=1u l=28u
XMqref   qref  qref  vss   vss sg13_lv_nmos w=8u   l=0.28u ng=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u
XClo     lo_bias vss cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* RF input coupling
* ------------------------------------------------------------------------------

* 1 pF against about 0.15 pF of gate, 20 kohm bias for a corner near 5 MHz
XCinp    rf_p  gp    cap_cmim w=26u l=26u
XCinn    rf_n  gn    cap_cmim w=26u l=26u
XRbp     gp    rf_bias vss rppd w=0.5u l=38u
XRbn     gn    rf_bias vss rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* RF pair
* ------------------------------------------------------------------------------

* pseudo-differential, 1 mA each; W for about 0.15 V of VDSAT, 10 ohm of rsil
XMrfp    dp    gp    srp   vss sg13_lv_nmos w=100u l=0.13u ng=20 as=19.6p ad=19p   ps=122u  pd=108u
XMrfn    dn    gn    srn   vss sg13_lv_nmos w=100u l=0.13u ng=20 as=19.6p ad=19p   ps=122u  pd=108u
XRsp     srp   vss   vss   rsil w=2u l=1.5u
XRsn     srn   vss   vss   rsil w=2u l=1.5u

* ------------------------------------------------------------------------------
* NMOS steering
* ------------------------------------------------------------------------------

* triode at full gate drive, about 20 ohm (20 to 60 mV of drop)
XMsqp    sa    steer   dp    vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMsdp    ma    steer_b dp    vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMsqn    sb    steer   dn    vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMsdn    mb    steer_b dn    vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u

* dummy loads copy the quad's source level, so the RF drains stay put at steering
XMdump   vdd   lo_bias ma  vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u
XMdumn   vdd   lo_bias mb  vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u

* ------------------------------------------------------------------------------
* Quad
* ------------------------------------------------------------------------------

* 22.4 um2 each, sized from the kit's mismatch data; separate instances for
* independent draws, placed common-centroid
XMqa1    x_n   lo_p  sa    vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u
XMqa2    x_p   lo_n  sa    vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u
XMqb1    x_p   lo_p  sb    vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u
XMqb2    x_n   lo_n  sb    vss sg13_lv_nmos w=80u  l=0.28u ng=8  as=15.3p ad=13.6p ps=98.6u pd=90.6u

* template bias, 20 kohm against 0.4 pF of gate (corner near 20 MHz)
XRlop    lo_p  lo_bias vss rppd w=0.5u l=38u
XRlon    lo_n  lo_bias vss rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* Window drivers
* ------------------------------------------------------------------------------

* small input stage, so the pin's 100 ohm source sees little load
XMi0p    wb    window vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMi0n    wb    window vss  vss sg13_lv_nmos w=8u   l=0.13u ng=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u

* NAND latch driving the switches: each gate falls only after the other has
* risen, so one path always conducts (make before break); sized to switch the
* 0.15 pF of switch gate in about 30 ps
XMa1p    steer   wb      vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMa2p    steer   steer_b vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMa1n    steer   wb      ta  vss sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMa2n    ta      steer_b vss vss sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMb1p    steer_b window  vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMb2p    steer_b steer   vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMb1n    steer_b window  tb  vss sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMb2n    tb      steer   vss vss sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

Cwxp     x_p   vss   15f
Cwxn     x_n   vss   15f
Cwsa     sa    vss   10f
Cwsb     sb    vss   10f
Cwdp     dp    vss   8f
Cwdn     dn    vss   8f
Cwgp     gp    vss   5f
Cwgn     gn    vss   5f
Cwlp     lo_p  vss   10f
Cwln     lo_n  vss   10f
Cwst     steer vss   20f
Cwstb    steer_b vss 20f

.ends multiplier
