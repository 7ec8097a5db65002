static phase error: ref-to-div offset of zero net charge per reference cycle, at pump codes 0, 1, 2, 3 and 7
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include stimulus.spice

.param vstart=0.6
vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* reference and divided clock, 100 ps source edges; div is high for 3 ns,
* the narrowest pulse of the divider
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xdref ref_src ref vdd 0 clock_driver
xddiv div_src div vdd 0 clock_driver

* div: a settling cycle aligned, then cycles 20 ps early and 20 ps late
vdiv_src div_src 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0
+ 21.98n 0 22.08n {vdd} 24.98n {vdd} 25.08n 0
+ 42.02n 0 42.12n {vdd} 45.02n {vdd} 45.12n 0)

* pump code from the inverters' inputs, preset low
vhigh high 0 {vdd}
vicp0_n icp0_n 0 {vdd}
vicp1_n icp1_n 0 {vdd}
vicp2_n icp2_n 0 {vdd}
xdicp0 icp0_n icp0 vdd 0 small_level_driver
xdicp1 icp1_n icp1 vdd 0 small_level_driver
xdicp2 icp2_n icp2 vdd 0 small_level_driver
xdpreset high preset vdd 0 small_level_driver

xpfd vdd 0 ref div up upb dn dnb pfd
xdut vdd 0 up upb dn dnb pump_out icp0 icp1 icp2 preset iref charge_pump
vsense pump_out vctrl 0
xfilter vctrl 0 loop_filter

* wire loads of the ports, as in the top level
cw_ref ref 0 10f
cw_div div 0 12f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 10f
cw_icp0 icp0 0 10f
cw_icp1 icp1 0 10f
cw_icp2 icp2 0 10f
cw_preset preset 0 15f
cw_vctrl vctrl 0 15f

* A gated sine on a capacitor of its own holds the time step near 10 ps
* through its truncation error from 0.3 ns before to 0.7 ns after each
* reference edge. The step grows to 100 ps in between.
vgate gate 0 pwl(0 0 1.68n 0 1.7n 1 2.7n 1 2.72n 0 21.68n 0 21.7n 1 22.7n 1 22.72n 0
+ 41.68n 0 41.7n 1 42.7n 1 42.72n 0)
bgrid grid 0 v=v(gate)*sin(1.2566e11*time)
cgrid grid 0 1p

* detector idle and armed, filter at the control voltage under test
.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}
.ic v(vctrl)={vstart} v(xfilter.vc1)={vstart}

.options method=trap
.control
op
let supply = v(vdd)
set supply = "$&supply"
set pulse_errors = 0

foreach code 0 1 2 3 7
  foreach k 0 1 2
    if $k = 0
      let vs = 0.3
    end
    if $k = 1
      let vs = $supply/2
    end
    if $k = 2
      let vs = $supply - 0.3
    end
    set vs = "$&vs"
    alterparam vstart = $vs
    reset
    let b0 = $code % 2
    let b1 = floor($code/2) % 2
    let b2 = floor($code/4) % 2
    let n0 = $supply*(1 - b0)
    let n1 = $supply*(1 - b1)
    let n2 = $supply*(1 - b2)
    alter vicp0_n = $&n0
    alter vicp1_n = $&n1
    alter vicp2_n = $&n2
    tran 10p 61.6n 0 100p

    * charge of the early and the late cycle, each with one up and one dn pulse
    meas tran q_early integ i(vsense) from=21.5n to=41.5n
    meas tran q_late integ i(vsense) from=41.5n to=61.5n
    let high_up = v(up) gt $supply/2
    let high_dn = v(dn) gt $supply/2
    let n = length(high_up)
    let t1 = time[1,n-1]
    let rise_up = (high_up[1,n-1] - high_up[0,n-2]) gt 0.5
    let rise_dn = (high_dn[1,n-1] - high_dn[0,n-2]) gt 0.5
    foreach start 21.5e-9 41.5e-9
      let window = (t1 gt $start) * (t1 lt ($start + 20e-9))
      let up_edges = mean(rise_up*window)*(n - 1)
      let dn_edges = mean(rise_dn*window)*(n - 1)
      let pulse_errors = $pulse_errors + ((abs(up_edges - 1) + abs(dn_edges - 1)) gt 0.5)
      set pulse_errors = "$&pulse_errors"
    end

    * zero of the line through the two cycles
    let spe_ps = -20 + 40*(-q_early)/(q_late - q_early)
    echo "code = $code"
    echo "vctrl_v = $vs"
    let q_early_fc = q_early*1e15
    let q_late_fc = q_late*1e15
    echo "q_early_fc = $&q_early_fc"
    echo "q_late_fc = $&q_late_fc"
    echo "spe_ps = $&spe_ps"
  end
end
echo "pulse_errors = $pulse_errors"
rusage everything
.endc
.end
