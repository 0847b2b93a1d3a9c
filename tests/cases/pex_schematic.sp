* schematic of the two-finger pair
.subckt pair in out bias vdd vss
XMin     out   in    mid   vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.5p ps=6u pd=3u
XMtail   mid   bias  vss   vss sg13_lv_nmos w=4u l=0.5u  ng=1 as=0.9p ad=0.9p ps=6u pd=6u
XRtail   mid   vss   vss   rsil w=1u l=2u
Cwout    out   vss   2f
.ends
