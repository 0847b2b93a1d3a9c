* startup.sp    Supply ramp with the clocks running

* ==============================================================================
* Circuit
* ==============================================================================

.include $ROOT/circuits/receiver.sp

.param period = {1/110e6}

* supply ramp, with iref and the logic levels following it
Vdd      vdd       0         PWL(0 0 1u {vdd})
Bref     vdd       iref      I = 50u * min(v(vdd) / {vdd}, 1)

* logic waveforms of unit height, scaled to the supply and driven through 100 ohm
Vclk_u   clk_u     0         PULSE(0 1 0.1n 50p 50p {period/2 - 50p} {period})
Vwin_u   win_u     0         PULSE(0 1 0.6n 50p 50p 0.35n {period})
Vdump_u  dump_u    0         PULSE(0 1 2.8n 100p 100p 3.9n {period})
Bclk     clk_src   0         V = v(vdd) * v(clk_u)
Bwin     win_src   0         V = v(vdd) * v(win_u)
Bdump    dump_src  0         V = v(vdd) * v(dump_u)
Rclk     clk_src   clk_template 100
Rwin     win_src   window    100
Rdump    dump_src  dump      100

* antenna at rest
Rrf      rf_in     0         50

Xrx rf_in clk_template window dump iref out_p out_n vdd 0 receiver

* comparator input, on its own supply
Vcmp     vcmp      0         {vdd}
XMcmp1   cmp_d1 out_p cmp_tail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcmp2   cmp_d2 out_n cmp_tail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcmp1    vcmp      cmp_d1    10k
Rcmp2    vcmp      cmp_d2    10k
Icmp     cmp_tail  0         20u
Cw_outp  out_p     0         20f
Cw_outn  out_n     0         20f

* ==============================================================================
* Analysis
* ==============================================================================

* Each clock period is sampled 1.55 ns after it starts, which is after the window
* and before the dump, in uwbmeas.startup.
.control
save v(out_p) v(out_n) v(xrx.ib_lna) v(xrx.ib_split) v(xrx.ib_tmpl) v(xrx.ib_mult) v(xrx.ib_int) v(xrx.rf_bias) v(xrx.lo_bias) v(xrx.lna_out) v(xrx.xlna.nbias) v(xrx.xmult.qref) v(xrx.xint.vcm) v(xrx.xint.vcas) v(xrx.xint.vload)
tran 5p 1.2u 0 20p
write startup.raw v(out_p) v(out_n) v(xrx.ib_lna) v(xrx.ib_split) v(xrx.ib_tmpl) v(xrx.ib_mult) v(xrx.ib_int) v(xrx.rf_bias) v(xrx.lo_bias) v(xrx.lna_out) v(xrx.xlna.nbias) v(xrx.xmult.qref) v(xrx.xint.vcm) v(xrx.xint.vcas) v(xrx.xint.vload)
rusage time
.endc

.end
