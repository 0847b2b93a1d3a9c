* ==============================================================================
* multiplier.sp    Gilbert quad with RF pair and gate-steered dummy path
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
XMpquad  lo_bias pref vdd  vdd sg13_lv_pmos w=32u  l=1u    ng=8  as=5.44p ad=4.8p  ps=42.8u pd=37.4u

* quad replica under a resistor margin, so the quad sources sit near 0.25 V
* whatever the threshold. It runs at 200 uA, because every template pulse
* leaves some charge on the quad gates, which returns through lo_bias: at
* 50 uA that lifted lo_bias by 3 mV over a pattern at slow_hot.
XRmargin lo_bias qref vss  rppd w=4u l=26u
XMqref   qref  qref  vss   vss sg13_lv_nmos w=32u  l=0.4u  ng=4  as=6.12p ad=5.44p ps=39.4u pd=36.2u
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
* Quad
* ------------------------------------------------------------------------------

* 32 um2 each and L = 0.4 um, for matching and for low DIBL, which would
* otherwise bleed the held difference through the quad while the window is
* open; separate instances for independent draws, placed common-centroid
XMqa1    x_n   lo_p  dp    vss sg13_lv_nmos w=120u l=0.4u  ng=12 as=22.8p ad=20.5p ps=144u  pd=136u
XMqa2    x_p   lo_n  dp    vss sg13_lv_nmos w=120u l=0.4u  ng=12 as=22.8p ad=20.5p ps=144u  pd=136u
XMqb1    x_p   lo_p  dn    vss sg13_lv_nmos w=120u l=0.4u  ng=12 as=22.8p ad=20.5p ps=144u  pd=136u
XMqb2    x_n   lo_n  dn    vss sg13_lv_nmos w=120u l=0.4u  ng=12 as=22.8p ad=20.5p ps=144u  pd=136u

* template bias, 5 kohm against about 1 pF on each gate node (corner near
* 30 MHz), so the charge that each template pulse leaves settles within a symbol
XRlop    lo_p  lo_bias vss rppd w=0.5u l=9.5u
XRlon    lo_n  lo_bias vss rppd w=0.5u l=9.5u

* ------------------------------------------------------------------------------
* Dummy path
* ------------------------------------------------------------------------------

* Each dummy is a third device on its quad pair's source, at the pair's width.
* In hold its gate sits at vdd, so it takes the whole RF current and lifts the
* quad sources about 0.1 V above the quad gates (lo_bias near 0.7 V), which
* leaves the quad under 0.1 % of its window current at every corner. In the
* window the gate is at vss and the quad takes the current. Both levels are
* the rails, so the hold state is the same in every symbol.
XMdump   vdd   hold  dp    vss sg13_lv_nmos w=160u l=0.4u  ng=16 as=30.6p ad=27.2p ps=197u  pd=181u
XMdumn   vdd   hold  dn    vss sg13_lv_nmos w=160u l=0.4u  ng=16 as=30.6p ad=27.2p ps=197u  pd=181u

* ------------------------------------------------------------------------------
* Window driver
* ------------------------------------------------------------------------------

* one stage from the pin, so the integration follows the window within about
* 50 ps; it swings about 1.3 pF of dummy gate rail to rail
XMkp     hold  window vdd  vdd sg13_lv_pmos w=64u  l=0.13u ng=8  as=15.8p ad=12.2p ps=98.4u pd=66.2u
XMkn     hold  window vss  vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

Cwxp     x_p   vss   15f
Cwxn     x_n   vss   15f
Cwdp     dp    vss   15f
Cwdn     dn    vss   15f
Cwgp     gp    vss   5f
Cwgn     gn    vss   5f
Cwlp     lo_p  vss   10f
Cwln     lo_n  vss   10f
Cwh      hold  vss   25f

.ends multiplier
