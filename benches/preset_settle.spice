preset pulls the loop filter from 1.1 V to vdd/2 within 32 reference cycles
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* logic inputs through inverters, each source holds the complement:
* detector idle, code 7 for the largest dump current, preset high from t = 0
vhigh_n high_n 0 0
vlow_n low_n 0 {vdd}
xdup low_n up vdd 0 level_driver
xdupb high_n upb vdd 0 level_driver
xddn low_n dn vdd 0 level_driver
xddnb high_n dnb vdd 0 level_driver
xdicp0 high_n icp0 vdd 0 level_driver
xdicp1 high_n icp1 vdd 0 level_driver
xdicp2 high_n icp2 vdd 0 level_driver
xdpreset high_n preset vdd 0 level_driver

xdut vdd 0 up upb dn dnb pump_out icp0 icp1 icp2 preset iref charge_pump
vsense pump_out vctrl 0
xfilter vctrl 0 loop_filter

* wire loads of the ports
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 10f
cw_vctrl vctrl 0 15f
cw_preset preset 0 15f

.ic v(vctrl)=1.1 v(xfilter.vc1)=1.1
.options method=trap
.control
tran 1n 700n
meas tran vctrl_end find v(vctrl) at=640n
meas tran vdd_end find v(vdd) at=640n
meas tran dump_end find v(xdut.dump) at=640n
meas tran i_end find i(vsense) at=640n
let vctrl_error_mv = (vctrl_end - vdd_end/2)*1e3
let preset_gate_ohm = (dump_end - vctrl_end)/i_end
echo "vctrl_error_mv = $&vctrl_error_mv"
echo "preset_gate_ohm = $&preset_gate_ohm"
rusage everything
.endc
.end
