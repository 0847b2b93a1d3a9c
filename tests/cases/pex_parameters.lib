* outer fringe entries in the layout of the kit's parameter file
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ cfrw          =  '2e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ cfrw          =  '5e-16 / ng'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ cfrw          =  '1e-16 / ng'
