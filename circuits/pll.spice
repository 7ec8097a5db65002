* topaz-loop top level

.subckt pll vdd vss ref ratio0 ratio1 ratio2 ratio3 band0 band1 band2 icp0 icp1 icp2 preset div_reset half clk_out div_out

* blocks
xpfd vdd vss ref div_out up upb dn dnb pfd
xpump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump
xfilter vctrl vss loop_filter
xvco vdd vss vctrl band0 band1 band2 half preset iref_vco vco_buf vco_div vco
xdivider vdd vss div_clk ratio0 ratio1 ratio2 ratio3 div_reset div_out divider
xbias vdd vss iref_cp iref_vco bias
xbuffer vdd vss vco_buf vco_div half clk_out div_clk output_buffer

* wire loads, 0.1 fF per um
cw_ref ref vss 10f           $ 100 um from the logic
cw_div_out div_out vss 12f   $ to the detector and the logic
cw_up up vss 2f              $ pump beside the detector
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vctrl vctrl vss 25f       $ pump, filter and oscillator input, as the filter counts it
cw_vco_div vco_div vss 3f    $ output path next to the ring
cw_div_clk div_clk vss 3f    $ divider next to the output path
cw_vco_buf vco_buf vss 2f    $ buffer next to the ring
cw_clk_out clk_out vss 5f    $ buffer to the pin
cw_iref_cp iref_cp vss 10f   $ bias across the filter capacitor
cw_iref_vco iref_vco vss 8f
cw_ratio0 ratio0 vss 10f     $ settings from the logic, about 100 um
cw_ratio1 ratio1 vss 10f
cw_ratio2 ratio2 vss 10f
cw_ratio3 ratio3 vss 10f
cw_band0 band0 vss 10f
cw_band1 band1 vss 10f
cw_band2 band2 vss 10f
cw_icp0 icp0 vss 10f
cw_icp1 icp1 vss 10f
cw_icp2 icp2 vss 10f
cw_preset preset vss 15f     $ to both pump and oscillator
cw_div_reset div_reset vss 10f
cw_half half vss 15f        $ to the oscillator and the output path

.ends pll
