* ==============================================================================
* bias.sp    Reference current distribution from iref
* ==============================================================================

.subckt bias iref ib_lna ib_split ib_tmpl ib_mult ib_int vdd vss

* ------------------------------------------------------------------------------
* NMOS reference and turn-around
* ------------------------------------------------------------------------------
* L = 1 um for matching, W for about 0.15 V of overdrive at 50 uA
XMN0  iref   iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.34u
XMN1  pgate  iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.34u

* ------------------------------------------------------------------------------
* PMOS diode and block outputs
* ------------------------------------------------------------------------------
* L = 1 um and W = 24 um keep VSG near 0.55 V and VDSAT under 0.15 V at slow_cold
XMP0  pgate    pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u
XMP1  ib_lna   pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u
XMP2  ib_split pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u
XMP3  ib_tmpl  pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u
XMP4  ib_mult  pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u
XMP5  ib_int   pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.72p ps=28.4u pd=18.7u

* estimated wiring
Cw_iref  iref  vss 30f
Cw_pgate pgate vss 60f

.ends bias
