* ==============================================================================
* template_generator.sp    Edge-launched second-difference template driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Gate cells
* ------------------------------------------------------------------------------

* The device wrappers split every width above 3 um into an even number of
* fingers of at most 3 um, because the gate resistance of one wide finger
* slows its edge badly. Junction areas follow the kit's finger geometry
* (0.34 um outer and 0.38 um inner diffusion).
.subckt template_nmos d g s b w=1u l=0.13u
.param fingers          = {w <= 3u ? 1 : 2*ceil(w/6u)}
.param finger_width     = {w/fingers}
.param source_area      = {fingers == 1 ? w*0.34u : finger_width*(0.68u+(fingers-2)*0.19u)}
.param drain_area       = {fingers == 1 ? w*0.34u : w*0.19u}
.param source_perimeter = {fingers == 1 ? 2*(w+0.34u) : 2*(finger_width*(fingers/2+1)+0.68u+(fingers-2)*0.19u)}
.param drain_perimeter  = {fingers == 1 ? 2*(w+0.34u) : (finger_width+0.38u)*fingers}
XM d g s b sg13_lv_nmos w={w} l={l} ng={fingers} as={source_area} ad={drain_area} ps={source_perimeter} pd={drain_perimeter}
.ends template_nmos

.subckt template_pmos d g s b w=1u l=0.13u
.param fingers          = {w <= 3u ? 1 : 2*ceil(w/6u)}
.param finger_width     = {w/fingers}
.param source_area      = {fingers == 1 ? w*0.34u : finger_width*(0.68u+(fingers-2)*0.19u)}
.param drain_area       = {fingers == 1 ? w*0.34u : w*0.19u}
.param source_perimeter = {fingers == 1 ? 2*(w+0.34u) : 2*(finger_width*(fingers/2+1)+0.68u+(fingers-2)*0.19u)}
.param drain_perimeter  = {fingers == 1 ? 2*(w+0.34u) : (finger_width+0.38u)*fingers}
XM d g s b sg13_lv_pmos w={w} l={l} ng={fingers} as={source_area} ad={drain_area} ps={source_perimeter} pd={drain_perimeter}
.ends template_pmos

.subckt template_inverter in out vdd vss wn=1u wp=2u l=0.13u
XMN out in vss vss template_nmos w={wn} l={l}
XMP out in vdd vdd template_pmos w={wp} l={l}
.ends template_inverter

* Always-on transmission gate, matched to one inverter delay
.subckt template_pass in out vdd vss wn=1u wp=2u
XMN in vdd out vss template_nmos w={wn}
XMP in vss out vdd template_pmos w={wp}
.ends template_pass

* Edge combiners that drive the summing capacitors directly. The pulse
* starts on the input next to the output and ends on the one next to the
* rail, whose inner node is then already charged.
.subckt template_nand_driver start stop_b out vdd vss wn=30u wp=30u
XMNA out start  mid vss template_nmos w={wn}
XMNB mid stop_b vss vss template_nmos w={wn}
XMPA out start  vdd vdd template_pmos w={wp}
XMPB out stop_b vdd vdd template_pmos w={wp}
.ends template_nand_driver

.subckt template_nor_driver start_b stop out vdd vss wn=19u wp=65u
XMPA out start_b mid vdd template_pmos w={wp}
XMPB mid stop    vdd vdd template_pmos w={wp}
XMNA out start_b vss vss template_nmos w={wn}
XMNB out stop    vss vss template_nmos w={wn}
.ends template_nor_driver

* Only the falling edge of the slow node is starved, because only the
* clock's rising edge is timed. The mirror device sits below the switch, so
* that its gate sees the switching only through the drain overlap. The
* sensing inverter snaps the slow node down through the regenerative
* pull-down, which is gated by the input so that precharge never fights it.
* The output is the falling tap edge after two inverters.
*
* The kit draws 2 nm of length mismatch per device whatever its area, which
* is 1.5 % of a minimum length and sets most of the tap delay spread. The
* sensing pair is therefore drawn long, and it is PMOS-heavy to lift its
* trip point at the slow corners.
.subckt template_starved in out_b nbias vdd vss side=2u
XMP  slow  in    vdd   vdd template_pmos w=6u                      $ precharge within a few ns
XMN  slow  in    mid   vss template_nmos w=24u                     $ switch, keeps the mirror saturated
XMS  mid   nbias vss   vss template_nmos w=128u l=2u               $ 16 x ibias, 256 um2
XMF  slow  sense snap  vss template_nmos w=12u                     $ regenerative pull-down
XMG  snap  in    vss   vss template_nmos w=12u                     $ opens the feedback at precharge
XCR  slow  vss   cap_cmim w={side} l={side}
XIS  slow  sense vdd   vss template_inverter wn=4u  wp=24u l=0.26u
XIB  sense out_b vdd   vss template_inverter wn=18u wp=36u l=0.2u
Cwire_sl slow    vss 1f
Cwire_se sense   vss 1f
.ends template_starved

* ------------------------------------------------------------------------------
* Tap buffer: true and complement copies of one tap, aligned
* ------------------------------------------------------------------------------

* The true copy passes two inverters and the complement a pass gate and one
* inverter, and the cross-coupled pair pulls their edges together. Skew
* between the copies shows directly as common-mode excursion at the quad
* gates. The pass gate is sized for equal delay at every corner run, and
* size scales the whole buffer with its load.
.subckt template_tap tap_b true complement vdd vss size=8
XQ2 tap_b        tap_buf      vdd vss template_inverter wn={2.5u*size}  wp={5u*size}
XIA tap_buf      mid_t        vdd vss template_inverter wn={2u*size}    wp={4u*size}
XIB mid_t        true         vdd vss template_inverter wn={5u*size}    wp={10u*size}
XTG tap_buf      mid_c        vdd vss template_pass     wn={1.9u*size}  wp={3.8u*size}
XIC mid_c        complement   vdd vss template_inverter wn={5u*size}    wp={10u*size}
XKT true         complement   vdd vss template_inverter wn={1u*size}    wp={2u*size}
XKC complement   true         vdd vss template_inverter wn={1u*size}    wp={2u*size}
Cwire_bf tap_buf    vss {1f*size}
Cwire_mc mid_c      vss {1f*size}
Cwire_mt mid_t      vss {1f*size}
Cwire_t  true       vss {3f*size}
Cwire_c  complement vss {3f*size}
.ends template_tap

* ------------------------------------------------------------------------------
* Template generator
* ------------------------------------------------------------------------------

.subckt template_generator clk lo_p lo_n ibias vdd vss

* Bias
XMB ibias ibias vss vss sg13_lv_nmos w=8u  l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ diode at the mirrors' length, 1 mV of threshold mismatch
XMD vss   ibias vss vss sg13_lv_nmos w=4u  l=4u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u    $ cut by the gate of XMBS, so the kick that sets the starve current is kept

* Fast-corner shunt. At ff, 85 C and bcs the taps come about a quarter closer
* together while the tap buffers keep their speed, so the drivers lose swing.
* XMBS then takes part of ibias beside XMB and the mirrors carry less. Its
* source returns through devices held in weak inversion, which conduct only
* where the threshold is low. Their gate comes from rhigh over rppd, and rhigh
* falls faster with temperature and at bcs, which lifts the gate when hot.
* Elsewhere the shunt takes about 1 % of ibias, and nothing at slow_cold.
XRST  vdd        shunt_gate vss rhigh w=1u l=67u                          $ 91 kohm, 10 uA from the supply
XRSB  shunt_gate vss        vss rppd  w=1u l=54u                          $ 0.15 V at typical, 0.18 V at fast_hot
XMBS  ibias ibias shunt vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   $ twice XMB's width, 40 % of ibias at fast_hot
XMW0  shunt shunt_gate vss vss template_nmos w=150u                       $ four devices average the kit's per-device length draw
XMW1  shunt shunt_gate vss vss template_nmos w=150u
XMW2  shunt shunt_gate vss vss template_nmos w=150u
XMW3  shunt shunt_gate vss vss template_nmos w=150u

* Input sharpening
XIN0 clk   clk_b  vdd vss template_inverter wn=6u  wp=12u l=0.26u   $ light load on the 100 ohm clock source
XIN1 clk_b launch vdd vss template_inverter wn=24u wp=48u l=0.26u   $ drives four starved stages, long for the common delay spread

* Parallel starved stages, one capacitor step of 108 fF per tau. The fixed
* delay of the switch and the sensing inverters is common to every tap, so
* the spacing is set mainly by the mirrored current and the steps.
XS0 launch tap0 ibias vdd vss template_starved side=3.41u    $ 18 fF
XS1 launch tap1 ibias vdd vss template_starved side=9.11u    $ 126 fF
XS2 launch tap2 ibias vdd vss template_starved side=12.43u   $ 234 fF
XS3 launch tap3 ibias vdd vss template_starved side=15.04u   $ 342 fF

* The end taps carry one unit each and the inner taps three, but the end
* buffers are two thirds of the inner size, because their narrower devices
* would otherwise lag. The dummies give the end taps the input load of the
* inner ones.
XB0 tap0 true0 complement0 vdd vss template_tap size=8.16
XB1 tap1 true1 complement1 vdd vss template_tap size=12.3
XB2 tap2 true2 complement2 vdd vss template_tap size=12.3
XB3 tap3 true3 complement3 vdd vss template_tap size=8.16
XD0 tap0 dummy0 vdd vss template_inverter wn=10.3u wp=20.7u
XD3 tap3 dummy3 vdd vss template_inverter wn=10.3u wp=20.7u

* A NOR input is heavier than a NAND input. These dummies give each true
* and complement pair the same load, so that their edges stay aligned.
XL0 true0       load0 vdd vss template_inverter wn=9.29u wp=29u
XL1 true1       load1 vdd vss template_inverter wn=9.29u wp=27.6u
XL2 complement2 load2 vdd vss template_inverter wn=9.29u wp=27.6u
XL3 complement3 load3 vdd vss template_inverter wn=9.29u wp=29u

* Combining drivers, about 95 ohm into 108 fF per unit weight. At slow_hot
* the pulses are still shorter than the driver edges, so the main lobe is a
* triangle and its height follows the tap spacing. The drivers and the tap
* buffers are 1.55 times the size that served a 0.4 pF quad, which is as far
* as the supply budget goes.
XAD true0       complement1 drive_a_down vdd vss template_nand_driver wn=46.4u wp=46.4u
XAU complement0 true1       drive_a_up   vdd vss template_nor_driver  wn=29.5u wp=102u
XBD true1       complement2 drive_b_down vdd vss template_nand_driver wn=92.9u wp=92.9u
XBU complement1 true2       drive_b_up   vdd vss template_nor_driver  wn=59.1u wp=203u
XCD true2       complement3 drive_c_down vdd vss template_nand_driver wn=46.4u wp=46.4u
XCU complement2 true3       drive_c_up   vdd vss template_nor_driver  wn=29.5u wp=102u

* Cross-coupled pairs at an eighth of the driver strength hold each up and
* down output together, because any skew between them appears directly as
* common mode at the quad gates.
XKAU drive_a_down drive_a_up   vdd vss template_inverter wn=5.29u wp=10.6u
XKAD drive_a_up   drive_a_down vdd vss template_inverter wn=5.29u wp=10.6u
XKBU drive_b_down drive_b_up   vdd vss template_inverter wn=10.6u wp=21.1u
XKBD drive_b_up   drive_b_down vdd vss template_inverter wn=10.6u wp=21.1u
XKCU drive_c_down drive_c_up   vdd vss template_inverter wn=5.29u wp=10.6u
XKCD drive_c_up   drive_c_down vdd vss template_inverter wn=5.29u wp=10.6u

* Summing capacitors, weights -1 +2 -1 on lo_p and the opposite on lo_n.
* Every up plate is 7 % larger than its down plate, because the quad's gate
* capacitance rises with voltage and would otherwise pull the common mode
* down at the main lobe.
XCAP lo_p drive_a_down cap_cmim w=8.35u l=8.35u
XCAN lo_n drive_a_up   cap_cmim w=8.65u l=8.65u
XCBP lo_p drive_b_up   cap_cmim w=12.2u l=12.2u
XCBN lo_n drive_b_down cap_cmim w=11.8u l=11.8u
XCCP lo_p drive_c_down cap_cmim w=8.35u l=8.35u
XCCN lo_n drive_c_up   cap_cmim w=8.65u l=8.65u

* Estimated wiring
Cwire_clk clk          vss 3f
Cwire_ln  launch       vss 5f
Cwire_ib  ibias        vss 5f
Cwire_t0  tap0         vss 2f
Cwire_t1  tap1         vss 2f
Cwire_t2  tap2         vss 2f
Cwire_t3  tap3         vss 2f
Cwire_ad  drive_a_down vss 8f
Cwire_au  drive_a_up   vss 8f
Cwire_bd  drive_b_down vss 14f
Cwire_bu  drive_b_up   vss 14f
Cwire_cd  drive_c_down vss 8f
Cwire_cu  drive_c_up   vss 8f
Cwire_lop lo_p         vss 15f
Cwire_lon lo_n         vss 15f

.ends template_generator
