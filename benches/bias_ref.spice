bias reference: output currents, start-up and tracking with vdd/r
.include ../circuits/bias.spice
.include stimulus.spice

vsupply vsrc 0 pulse(0 {vdd} 100n 1u 1u 1 2)
rsupply vsrc vdd 1

xdut vdd 0 cp vco bias

* consumer inputs
vmcp vdd cpl 0
xloadcp cp cp cpl vdd sg13_lv_pmos w=2u l=2u
vmvco vdd vcol 0
xloadvco vco vco vcol vdd sg13_lv_pmos w=2u l=2u

* one reference segment, for the tracking ratio
vseg seg 0 0.1
xseg seg 0 0 rppd w=1u l=10u

.options method=trap
.control
* supply ramped over 1 us
tran 1n 6u
meas tran icp_final find i(vmcp) at=5u
meas tran ivco_final find i(vmvco) at=5u
meas tran isupply_final find i(vsupply) at=5u
meas tran vdd_final find v(vdd) at=5u
meas tran iseg find i(vseg) at=5u
meas tran t90 when v(vdd)=0.9*vdd_final rise=1
let err_cp = abs(i(vmcp) - icp_final) - 0.02*icp_final
let err_vco = abs(i(vmvco) - ivco_final) - 0.02*ivco_final
meas tran tset_cp when err_cp=0 cross=last
meas tran tset_vco when err_vco=0 cross=last

* segment resistance at tt and 25 c, 0.1 v across
let rseg_tt = 2638.5
let rseg = -0.1/iseg
let iref_cp_ua = icp_final*1e6
let iref_vco_ua = ivco_final*1e6
let iref_ratio = icp_final/(5e-6*vdd_final/1.2*rseg_tt/rseg)
let startup_ns = ((tset_cp + tset_vco + abs(tset_cp - tset_vco))/2 - t90)*1e9
let power_uw = (-isupply_final - icp_final - ivco_final)*vdd_final*1e6

* supply applied at once
let vset = vdd_final - isupply_final
alter @vsupply[pulse] = [ 0 $&vset 100n 1n 1n 1 2 ]
tran 1n 6u
meas tran t90_step when v(vdd)=0.9*tran1.vdd_final rise=1
let err_step = abs(i(vmvco) - tran1.ivco_final) - 0.02*tran1.ivco_final
meas tran tset_step when err_step=0 cross=last
let startup_step_ns = (tset_step - t90_step)*1e9

echo "iref_cp_ua = $&tran1.iref_cp_ua"
echo "iref_vco_ua = $&tran1.iref_vco_ua"
echo "iref_ratio = $&tran1.iref_ratio"
echo "startup_ns = $&tran1.startup_ns"
echo "startup_step_ns = $&startup_step_ns"
echo "power_uw = $&tran1.power_uw"
rusage everything
.endc
.end
