.subckt output_buffer vdd vss in tap half out div_clk

* first stage, the ring's load on out_buf
xm1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u          $ same as the oscillator's dummy loads
xm2 mid in vss vss sg13_lv_nmos w=1.25u l=0.13u       $ above 1u to pull the threshold down to vdd/2

* mode
xhp half_b half vdd vdd sg13_lv_pmos w=1u l=0.13u
xhn half_b half vss vss sg13_lv_nmos w=0.5u l=0.13u

* halver clock, held with ck low in the direct mode
xgp1 gate mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp2 gate half vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn1 gate mid gate_n vss sg13_lv_nmos w=2u l=0.13u
xgn2 gate_n half vss vss sg13_lv_nmos w=2u l=0.13u
xcp ck gate vdd vdd sg13_lv_pmos w=2u l=0.13u
xcn ck gate vss vss sg13_lv_nmos w=1u l=0.13u
xcbn ckb vdd gate vss sg13_lv_nmos w=1u l=0.13u
xcbp ckb vss gate vdd sg13_lv_pmos w=2u l=0.13u

* halver: static master-slave toggle flop
* Both latches are static and every state leads to the next by the same path,
* so the flop toggles from any state it wakes up in.
xt1n m ckb sk vss sg13_lv_nmos w=0.5u l=0.13u         $ master open while ck is low
xt1p m ck sk vdd sg13_lv_pmos w=1u l=0.13u
xi1p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p mk mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ master keeper
xi2n mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xt2n m ck mk vss sg13_lv_nmos w=0.5u l=0.13u
xt2p m ckb mk vdd sg13_lv_pmos w=1u l=0.13u
xt3n s ck mb vss sg13_lv_nmos w=0.5u l=0.13u          $ slave open while ck is high
xt3p s ckb mb vdd sg13_lv_pmos w=1u l=0.13u
xi3p q s vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n q s vss vss sg13_lv_nmos w=1u l=0.13u
xi4p sk q vdd vdd sg13_lv_pmos w=1u l=0.13u           $ slave keeper and the toggle's d
xi4n sk q vss vss sg13_lv_nmos w=0.5u l=0.13u
xt4n s ckb sk vss sg13_lv_nmos w=0.5u l=0.13u
xt4p s ck sk vdd sg13_lv_pmos w=1u l=0.13u

* clk_out select, two tristate inverters
xsdp1 sel_dp mid vdd vdd sg13_lv_pmos w=3.5u l=0.13u    $ direct
xsdp2 sel half sel_dp vdd sg13_lv_pmos w=3.5u l=0.13u
xsdn2 sel half_b sel_dn vss sg13_lv_nmos w=2.2u l=0.13u
xsdn1 sel_dn mid vss vss sg13_lv_nmos w=2.2u l=0.13u   $ wider than the halved side, centres the direct duty cycle
xshp1 sel_hp q vdd vdd sg13_lv_pmos w=3.5u l=0.13u      $ halved
xshp2 sel half_b sel_hp vdd sg13_lv_pmos w=3.5u l=0.13u
xshn2 sel half sel_hn vss sg13_lv_nmos w=1.5u l=0.13u
xshn1 sel_hn q vss vss sg13_lv_nmos w=1.5u l=0.13u

* tapered buffer into 100 fF
xm5 drive sel vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xm6 drive sel vss vss sg13_lv_nmos w=1.2u l=0.13u
xm3 out drive vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ taper 4 into 100 fF
xm4 out drive vss vss sg13_lv_nmos w=5u l=0.13u ng=2   $ 3:1 balances rise and fall into the load

* div_clk select, two transmission gates, in phase with tap in the direct mode
xdp div_half q vdd vdd sg13_lv_pmos w=1u l=0.13u      $ the halver's copy for the divider
xdn div_half q vss vss sg13_lv_nmos w=0.5u l=0.13u
xtdn div_clk half_b tap vss sg13_lv_nmos w=1u l=0.13u
xtdp div_clk half tap vdd sg13_lv_pmos w=2u l=0.13u
xthn div_clk half div_half vss sg13_lv_nmos w=1u l=0.13u
xthp div_clk half_b div_half vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
cw_in in vss 2f
cw_tap tap vss 1f
cw_half half vss 2f
cw_half_b half_b vss 2f
cw_mid mid vss 2f
cw_gate gate vss 2f
cw_gate_n gate_n vss 1f
cw_ckb ckb vss 2f
cw_ck ck vss 2f
cw_m m vss 1f
cw_mb mb vss 1f
cw_mk mk vss 1f
cw_s s vss 1f
cw_q q vss 2f
cw_sk sk vss 1f
cw_sel_dp sel_dp vss 1f
cw_sel_dn sel_dn vss 1f
cw_sel_hp sel_hp vss 1f
cw_sel_hn sel_hn vss 1f
cw_sel sel vss 2f
cw_drive drive vss 2f
cw_out out vss 4f
cw_div_half div_half vss 1f
cw_div_clk div_clk vss 2f
.ends output_buffer
