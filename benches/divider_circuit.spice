.param tclk=1n stage=0 ratio=0

vdd vdd 0 {vdd}
vss vss 0 0

* The oscillator runs alone first (stage 0), then the dividers alone on the
* test clock (stage 1), both or only the one that ratio names. reset re-reads
* the netlist, so each run holds only its own devices.
.if (stage == 0)

* oscillator at band 7, vctrl at vdd, loaded as in the loop
xbias vdd vss iref_cp iref_vco bias
xcp_mirror iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u
vtune tune 0 {vdd}
rtune tune vctrl 5k
vpreset preset 0 0
xvco vdd vss vctrl vdd vdd vdd 0 preset iref_vco vco_buf vco_div vco
xbuffer vdd vss vco_buf vco_div 0 clk_out div_clk output_buffer
cclk_out clk_out 0 100f
cw_vco_buf vco_buf 0 2f
cw_vco_div vco_div 0 3f
cw_div_clk div_clk 0 3f

* The tap sees only the divider's clock buffer, so that buffer stands in for
* the divider here. A whole divider on a tap that sits at mid-rail in the
* operating point keeps the operating point from converging.
xloadp1 load_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb div_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xloadp2 load_ck load_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xloadn2 load_ck load_ckb vss vss sg13_lv_nmos w=2u l=0.13u
cload_ckb load_ckb 0 1f
cload_ck load_ck 0 30f

.else

* The held tspc nodes float in the operating point. At the slow corner with
* -40 C their leakage is too small to fix them and the operating point fails,
* so every node gets 1 Tohm to ground, which no clock rate here notices.
.option rshunt=1e12

* test clock, shaped by two inverters like the oscillator's divider tap
vsource source 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
xdrive1p shaped source vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive1n shaped source vss vss sg13_lv_nmos w=0.5u l=0.13u
xdrive2p clk shaped vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive2n clk shaped vss vss sg13_lv_nmos w=1u l=0.13u
cw_clk clk 0 3f

* the select of the output path in the direct mode passes the clock on
xbuffer vdd vss 0 clk 0 clk_out div_clk output_buffer
cclk_out clk_out 0 100f
cw_div_clk div_clk 0 3f

* reset for four clock cycles
vreset reset 0 pwl(0 {vdd} {4.3*tclk} {vdd} {4.3*tclk + 50p} 0)

* dividers under test, n = 7 (0111) and n = 11 (1011)
.if (ratio != 11)
xdiv7 vdd vss div_clk vdd vdd vdd vss reset div7 divider
cdiv7 div7 0 15f
.endif
.if (ratio != 7)
xdiv11 vdd vss div_clk vdd vdd vss vdd reset div11 divider
cdiv11 div11 0 15f
.endif

.endif
