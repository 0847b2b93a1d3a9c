* two-finger pair, a shorted dummy and one wire capacitor, as Magic writes them
.subckt pair in out bias vdd vss
X0 out in mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=6u w=2u l=0.13u pre_layout=0
X1 mid in out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X3 mid bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.5u pre_layout=0
X4 mid vss vss rsil l=2u w=1u
C0 out in 1.5e-15
.ends
