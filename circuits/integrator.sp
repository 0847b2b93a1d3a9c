* ==============================================================================
* integrator.sp    Steered PMOS loads, hold capacitors, dump and CMFB
* ==============================================================================

.subckt integrator x_p x_n window dump rf_bias lo_bias cm_rep cm_sense vcm vcm_sense ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibias diode and mirrors, L = 1 um for matching
XMib     ibias ibias vss   vss sg13_lv_nmos w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsvc    pv    ibias vss   vss sg13_lv_nmos w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMpv     pv    pv    vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=1  as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMpvcm   vcm_ref pv  vdd   vdd sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm: 25 uA into rppd referred to vss, like the quad's source margin below it;
* the copy vcmr terminates the replica, so the amplifier's reference stays still.
* 60 um puts vcm about 50 mV above the first 55 um, so that x, which dips
* in the window, keeps the quad out of triode under mismatch at slow_cold
XRcm     vcm_ref vss vss   rppd w=0.5u l=60u
XCcmf    vcm_ref vss cap_cmim w=25u l=25u

* vcm buffer, a 5-transistor OTA at unity gain with 300 uA of tail, its
* feedback joined to vcm outside so that the loop can be broken. Every dump
* returns the x nodes' common-mode charge into vcm, about 13 uA on average at
* slow_hot. At 100 uA of tail the buffer's output resistance let that pull vcm
* down by 10 mV within two symbols.
XMbt     btail ibias vss   vss sg13_lv_nmos w=48u  l=1u    ng=6  as=8.84p ad=8.16p ps=57.2u pd=54.4u
XMba     ba    vcm_ref btail vss sg13_lv_nmos w=60u l=0.5u ng=12 as=10.8p ad=10.2p ps=81.8u pd=70.2u
XMbb     vcm   vcm_sense btail vss sg13_lv_nmos w=60u  l=0.5u  ng=12 as=10.8p ad=10.2p ps=81.8u pd=70.2u
XMbpa    ba    ba    vdd   vdd sg13_lv_pmos w=30u  l=0.5u  ng=6  as=5.44p ad=5.1p  ps=39.9u pd=36.4u
XMbpb    vcm   ba    vdd   vdd sg13_lv_pmos w=30u  l=0.5u  ng=6  as=5.44p ad=5.1p  ps=39.9u pd=36.4u
XCcm     vcm   vss   cap_cmim w=50u l=50u
XMpvcr   vcmr  pv    vdd   vdd sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRcmr    vcmr  vss   vss   rppd w=0.5u l=60u
XCcmr    vcmr  vss   cap_cmim w=36u l=36u

* vcas: switch replica at 1/1.7 under a 0.22 V drop, so each load keeps about
* 0.22 V of VDS. The switch drivers return about 70 uA of gate charge into vcas
* on average, so the leg runs at 600 uA, where that moves vcas by about 10 mV,
* and the diode's 8 mS against 7 pF restores it within a nanosecond.
XRcas    vdd   ncas  vss   rppd w=16u l=23u
XMcas    vcas  vcas  ncas  vdd sg13_lv_pmos w=36u  l=0.3u  ng=4  as=6.8p  ad=5.4p  ps=46.2u pd=38.6u
XMscas   vcas  ibias vss   vss sg13_lv_nmos w=96u  l=1u    ng=8  as=18.9p ad=17.3p ps=123u  pd=110u
XCcas    vcas  vss   cap_cmim w=70u l=70u

* ------------------------------------------------------------------------------
* Loads and cascode steering
* ------------------------------------------------------------------------------

* L = 1 um for 0.5 % matching, W for 0.15 V of VDSAT at 1 mA; the 0.46 pF of
* drain stays off x behind the cascode switch
XMlp     lp    vload vdd   vdd sg13_lv_pmos w=800u l=1u    ng=40 as=158p  ad=152p  ps=856u  pd=815u
XMln     ln    vload vdd   vdd sg13_lv_pmos w=800u l=1u    ng=40 as=158p  ad=152p  ps=856u  pd=815u

* steering switches sit in saturation (gate low level vcas) and cascode the
* loads. L = 0.3 um, because the load drain's 0.5 pF takes a share of the
* signal charge in proportion to the inverse cascode gain. Their drains are
* the largest load on x, so W is no more than 60 um, for 0.2 V of VDSAT
XMsxp    x_p   gx    lp    vdd sg13_lv_pmos w=60u  l=0.3u  ng=6  as=13.4p ad=11.4p ps=77.4u pd=62.4u
XMsdp    dlp   gd    lp    vdd sg13_lv_pmos w=60u  l=0.3u  ng=6  as=13.4p ad=11.4p ps=77.4u pd=62.4u
XMsxn    x_n   gx    ln    vdd sg13_lv_pmos w=60u  l=0.3u  ng=6  as=13.4p ad=11.4p ps=77.4u pd=62.4u
XMsdn    dln   gd    ln    vdd sg13_lv_pmos w=60u  l=0.3u  ng=6  as=13.4p ad=11.4p ps=77.4u pd=62.4u

* dummy loads hold the dummy drains near x, so the switches stay saturated
XMdlp    dlp   dlp   vss   vss sg13_lv_nmos w=30u  l=0.28u ng=4  as=7.95p ad=5.7p ps=47.4u pd=31.5u
XMdln    dln   dln   vss   vss sg13_lv_nmos w=30u  l=0.28u ng=4  as=7.95p ad=5.7p ps=47.4u pd=31.5u

* ------------------------------------------------------------------------------
* Dump switches
* ------------------------------------------------------------------------------

* transmission gates. The x-to-vcm gates are three times the first cut's,
* because at slow_hot the common mode, which dips about 0.17 V in every
* window, had not returned to vcm within the 4 ns dump, and each symbol
* started from the last one's leftover; no wider, because x carries them.
XMdn1    x_p   dg    x_n   vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdp1    x_p   dgb   x_n   vdd sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdn2    x_p   dg    vcm   vss sg13_lv_nmos w=6u   l=0.13u ng=2  as=1.14p ad=1.02p ps=8.76u pd=6.68u
XMdp2    x_p   dgb   vcm   vdd sg13_lv_pmos w=12u  l=0.13u ng=2  as=2.28p ad=2.04p ps=15.4u pd=12.7u
XMdn3    x_n   dg    vcm   vss sg13_lv_nmos w=6u   l=0.13u ng=2  as=1.14p ad=1.02p ps=8.76u pd=6.68u
XMdp3    x_n   dgb   vcm   vdd sg13_lv_pmos w=12u  l=0.13u ng=2  as=2.28p ad=2.04p ps=15.4u pd=12.7u

* dump drivers
XMe1p    dgb   dump  vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe1n    dgb   dump  vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMe2p    dg    dgb   vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe2n    dg    dgb   vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Window drivers
* ------------------------------------------------------------------------------

* The x switch gates follow the pin through one stage, like the quad's
* dummies, and the dummy switch gates take one stage more, so at window start
* the dummy breaks about 50 ps after x makes. The input inverter's pull-down
* is 32 um: at 8 um the dummy broke 150 ps late, and the loads fed x only
* half their current while the quad already drew its full share, which
* dipped x by 0.25 V at slow_cold. At window end a PMOS on the pin starts
* pulling gd down at once and the weak gx pull-up slows the x switch, so the
* dummy conducts before x breaks. The loads run on for a few tens of ps
* after the quad stops, which lifts x in hold and keeps the quad off from
* its drain side.
XMi0p    wbi   window vdd  vdd sg13_lv_pmos w=48u  l=0.13u ng=6  as=12.2p ad=9.12p ps=74.8u pd=50.3u
XMi0n    wbi   window vss  vss sg13_lv_nmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMgxu    gx    window vdd  vdd sg13_lv_pmos w=24u  l=0.13u ng=2  as=8.16p ad=4.56p ps=49.4u pd=24.8u
XMgxn    gx    window vcas vss sg13_lv_nmos w=96u  l=0.13u ng=8  as=21.8p ad=18.2p ps=124u  pd=99u
XMgdu    gd    wbi   vdd   vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMgdn    gd    wbi   vcas  vss sg13_lv_nmos w=96u  l=0.13u ng=8  as=21.8p ad=18.2p ps=124u  pd=99u
XMgdw    gd    window vcas vdd sg13_lv_pmos w=32u  l=0.13u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u

* ------------------------------------------------------------------------------
* CMFB replica
* ------------------------------------------------------------------------------

* one side of the path without signal, RF device and quad at 1/10, 80 uA.
* The load copy is 1/8: the RF current drops by about 15 % in the window,
* because the drain step at window start couples into the AC-coupled RF gate.
* Finger width stays at 20 um, as in the loads, since the current density of
* these devices moves with finger width.
XMlr     lr    vload vdd   vdd sg13_lv_pmos w=100u l=1u    ng=5  as=25.5p ad=20.4p ps=152u  pd=102u
XMsr     cm_rep vcas  lr    vdd sg13_lv_pmos w=10u  l=0.3u  ng=1  as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMqr     cm_rep lo_bias dr  vss sg13_lv_nmos w=16u  l=0.4u  ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMrr     dr    rf_bias sr  vss sg13_lv_nmos w=10u  l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XRrr     sr    vss   vss   rsil w=0.5u l=6u

* 5 kohm to the decoupled vcm copy puts the replica drain pole far above unity
* gain. cm_rep and cm_sense are joined outside, where the loop can be broken
XRxr     cm_rep vcmr  vss   rppd w=0.5u l=10u

* ------------------------------------------------------------------------------
* CMFB amplifier
* ------------------------------------------------------------------------------

* five-transistor OTA, 50 uA tail; vload rises with cm_sense, and the 27 pF of
* load gates sets the dominant pole
XMtail   tail  ibias vss   vss sg13_lv_nmos w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMoa     oa    cm_sense tail vss sg13_lv_nmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XMob     vload vcm_ref tail vss sg13_lv_nmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XMpa     oa    oa    vdd   vdd sg13_lv_pmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XMpb     vload oa    vdd   vdd sg13_lv_pmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

Cwxp     x_p   vss   20f
Cwxn     x_n   vss   20f
Cwlp     lp    vss   20f
Cwln     ln    vss   20f
Cwgx     gx    vss   15f
Cwgd     gd    vss   15f
Cwvl     vload vss   30f
Cwxr     cm_rep vss   5f

.ends integrator
