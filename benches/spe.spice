static phase error: ref-to-div offset of zero net charge per reference cycle
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include stimulus.spice

.param vstart=0.6
vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* reference and divided clock through two inverters, 100 ps source edges;
* div is high for 3 ns, the narrowest pulse of the divider
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv_src div_src 0 pulse(0 {vdd} 2n 100p 100p 2.9n 20n)
xdref ref_src ref vdd 0 clock_driver
xddiv div_src div vdd 0 clock_driver

* pump code 4, preset low
vhigh high 0 {vdd}
vlow low 0 0
xdicp0 high icp0 vdd 0 small_level_driver
xdicp1 high icp1 vdd 0 small_level_driver
xdicp2 low icp2 vdd 0 small_level_driver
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
cw_vctrl vctrl 0 15f

* detector idle and armed, filter at the control voltage under test
.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}
.ic v(vctrl)={vstart} v(xfilter.vc1)={vstart}

.options method=trap
.control
op
let supply = v(vdd)
set supply = "$&supply"
set pulse_errors = 0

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

  * charge of the second reference cycle, div aligned
  alter @vdiv_src[pulse] = [ 0 $supply 2n 100p 100p 2.9n 20n ]
  tran 10p 42n
  meas tran q0 integ i(vsense) from=21.5n to=41.5n
  * one up and one dn pulse in the measured cycle, else the charge is not
  * the detector's offset
  let high_up = v(up) gt $supply/2
  let high_dn = v(dn) gt $supply/2
  let n = length(high_up)
  let window = (time[1,n-1] gt 21.5e-9) * (time[1,n-1] lt 41.5e-9)
  let up_edges = mean(((high_up[1,n-1] - high_up[0,n-2]) gt 0.5) * window)*(n - 1)
  let dn_edges = mean(((high_dn[1,n-1] - high_dn[0,n-2]) gt 0.5) * window)*(n - 1)
  let pulse_errors = $pulse_errors + ((abs(up_edges - 1) + abs(dn_edges - 1)) gt 0.5)
  set pulse_errors = "$&pulse_errors"
  set q0 = "$&q0"

  * second offset on the side of the zero, 20 ps away
  let step = 20e-12
  if $q0 gt 0
    let step = -20e-12
  end
  set step = "$&step"
  let delay = 2e-9 + $step
  alter @vdiv_src[pulse] = [ 0 $supply $&delay 100p 100p 2.9n 20n ]
  tran 10p 42n
  meas tran q1 integ i(vsense) from=21.5n to=41.5n
  let high_up = v(up) gt $supply/2
  let high_dn = v(dn) gt $supply/2
  let n = length(high_up)
  let window = (time[1,n-1] gt 21.5e-9) * (time[1,n-1] lt 41.5e-9)
  let up_edges = mean(((high_up[1,n-1] - high_up[0,n-2]) gt 0.5) * window)*(n - 1)
  let dn_edges = mean(((high_dn[1,n-1] - high_dn[0,n-2]) gt 0.5) * window)*(n - 1)
  let pulse_errors = $pulse_errors + ((abs(up_edges - 1) + abs(dn_edges - 1)) gt 0.5)
  set pulse_errors = "$&pulse_errors"
  set q1 = "$&q1"
  let offset = -$q0*$step/($q1 - $q0)
  set offset = "$&offset"

  * a zero beyond the second offset gets one secant step more
  if abs($offset) gt abs($step)
    let delay = 2e-9 + $offset
    alter @vdiv_src[pulse] = [ 0 $supply $&delay 100p 100p 2.9n 20n ]
    tran 10p 42n
    meas tran q2 integ i(vsense) from=21.5n to=41.5n
    let high_up = v(up) gt $supply/2
    let high_dn = v(dn) gt $supply/2
    let n = length(high_up)
    let window = (time[1,n-1] gt 21.5e-9) * (time[1,n-1] lt 41.5e-9)
    let up_edges = mean(((high_up[1,n-1] - high_up[0,n-2]) gt 0.5) * window)*(n - 1)
    let dn_edges = mean(((high_dn[1,n-1] - high_dn[0,n-2]) gt 0.5) * window)*(n - 1)
    let pulse_errors = $pulse_errors + ((abs(up_edges - 1) + abs(dn_edges - 1)) gt 0.5)
    set pulse_errors = "$&pulse_errors"
    let offset = $step - $q1*($offset - $step)/(q2 - $q1)
    set offset = "$&offset"
  end

  let spe_ps = $offset*1e12
  echo "vctrl_v = $vs"
  echo "spe_ps = $&spe_ps"
end
echo "pulse_errors = $pulse_errors"
rusage everything
.endc
.end
