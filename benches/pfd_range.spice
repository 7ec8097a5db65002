detector range: sign of the net charge per reference cycle from -1.5 pi to 1.5 pi and at 7 percent frequency offset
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
vdiv_src div_src 0 pulse(0 {vdd} 2n 100p 100p 2.9n 20n)
xdref ref_src ref vdd 0 clock_driver
xddiv div_src div vdd 0 clock_driver

* A sine and a cosine on capacitors of their own, gated on from 50 ps before
* each rising source edge to 1.4 ns after it, hold the time step near 30 ps
* there through their truncation error. That covers both outputs and the
* pump until the reset releases, 1 ns after the lagging edge at slow. Between
* the windows the step may grow to 1 ns.
vgate_ref gate_ref 0 pulse(0 1 1.95n 20p 20p 1.4n 20n)
vgate_div gate_div 0 pulse(0 1 1.95n 20p 20p 1.4n 20n)
bgate gate 0 v=min(1, v(gate_ref) + v(gate_div))
bgrid_sin grid_sin 0 v=v(gate)*sin(2.513e10*time)
bgrid_cos grid_cos 0 v=v(gate)*cos(2.513e10*time)
cgrid_sin grid_sin 0 1p
cgrid_cos grid_cos 0 1p

* pump code 0, the smallest swing of vctrl over a long run; preset low
vhigh high 0 {vdd}
xdicp0 high icp0 vdd 0 small_level_driver
xdicp1 high icp1 vdd 0 small_level_driver
xdicp2 high icp2 vdd 0 small_level_driver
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

.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}
.ic v(vctrl)={vstart} v(xfilter.vc1)={vstart}

.options method=trap
.save i(vsense) v(up) v(dn) v(vdd)
.control
op
let supply = v(vdd)
set supply = "$&supply"
let half = supply/2
set half = "$&half"
set wrong = 0
set skipped = 0
set doubled = 0

* static phase: div lags ref by phase_ns, the later source starts later.
* Each case gives the charge of the second cycle of the leading input, and
* the count of the leading side's output edges in that cycle. A skipped
* cycle carries less than half the charge that the phase calls for at the
* slope of the +-10 ns cases, which run first; two edges are a double
* pulse. The cases within 1 ns of 2 pi are in benches/pfd_wrap.spice. With
* the windows of fine steps above, no case's charge moved by more than
* 0.3 fC at tt and 0.6 fC at fast from a run with a 10 ps limit throughout,
* against 1.9 fC or more at +-0.1 ns, and no cycle of the frequency runs
* below by more than 0.6 fC, against 27 fC or more.
alterparam vstart = $half
reset
set slope_pos = 0
set slope_neg = 0
foreach phase 10 -10 -15 -5 -2 -0.5 -0.1 0 0.1 0.5 2 5 15
  let tref = 2e-9
  let tdiv = 2e-9 + $phase*1e-9
  if $phase lt 0
    let tref = 2e-9 - $phase*1e-9
    let tdiv = 2e-9
  end
  alter @vref_src[pulse] = [ 0 $supply $&tref 100p 100p 9.9n 20n ]
  alter @vdiv_src[pulse] = [ 0 $supply $&tdiv 100p 100p 2.9n 20n ]
  let gate_start = tref - 50e-12
  alter @vgate_ref[pulse] = [ 0 1 $&gate_start 20p 20p 1.4n 20n ]
  let gate_start = tdiv - 50e-12
  alter @vgate_div[pulse] = [ 0 1 $&gate_start 20p 20p 1.4n 20n ]
  let tlead = tref + 20e-9
  if $phase lt 0
    let tlead = tdiv + 20e-9
  end
  set tlead = "$&tlead"
  let tstop = tlead + 20e-9
  set tstop = "$&tstop"
  tran 10p $tstop 0 1n

  let from = $tlead - 0.5e-9
  let to = $tlead + 19.5e-9
  meas tran charge integ i(vsense) from=$&from to=$&to
  let charge_fc = charge*1e15

  let lead_out = v(up)
  if $phase lt 0
    let lead_out = v(dn)
  end
  let high = lead_out gt $supply/2
  let n = length(high)
  let t1 = time[1,n-1]
  let window = (t1 gt ($tlead - 0.1e-9)) * (t1 lt ($tlead + 19e-9))
  let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window
  let edges = mean(rises)*length(rises)

  let bad_sign = 0
  if $phase gt 0
    let bad_sign = charge_fc le 0
  end
  if $phase lt 0
    let bad_sign = charge_fc ge 0
  end
  if $phase = 10
    let slope = charge_fc/10
    set slope_pos = "$&slope"
  end
  if $phase = -10
    let slope = -charge_fc/10
    set slope_neg = "$&slope"
  end
  let expected = 0
  if $phase gt 0
    let expected = ($slope_pos)*($phase)
  end
  if $phase lt 0
    let expected = -($slope_neg)*($phase)
  end
  let bad_skip = abs(charge_fc) lt 0.5*expected
  let bad_double = edges gt 1.5
  let wrong = $wrong + bad_sign
  let skipped = $skipped + bad_skip
  let doubled = $doubled + bad_double
  set wrong = "$&wrong"
  set skipped = "$&skipped"
  set doubled = "$&doubled"

  echo "phase_ns = $phase"
  echo "charge_fc = $&charge_fc"
  echo "lead_edges = $&edges"
  destroy all
end

* frequency offset: div at 0.93 and 1.07 times the reference for 16
* reference cycles, from the end of the window it drives vctrl away from.
* Every cycle must carry the charge of the frequency error's sign.
set freq_wrong = 0
foreach ratio 0.93 1.07
  if $ratio lt 1
    let vs = 0.3
  else
    let vs = $supply - 0.3
  end
  set vs = "$&vs"
  alterparam vstart = $vs
  reset
  let period = 20e-9/$ratio
  alter @vref_src[pulse] = [ 0 $supply 2n 100p 100p 9.9n 20n ]
  alter @vdiv_src[pulse] = [ 0 $supply 2n 100p 100p 2.9n $&period ]
  alter @vgate_div[pulse] = [ 0 1 1.95n 20p 20p 1.4n $&period ]
  tran 10p 322n 0 1n
  foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let from = 1.5e-9 + $cycle*20e-9
    let to = from + 20e-9
    meas tran cycle_charge integ i(vsense) from=$&from to=$&to
    let cycle_fc = cycle_charge*1e15
    let bad = cycle_fc le 0
    if $ratio gt 1
      let bad = cycle_fc ge 0
    end
    let freq_wrong = $freq_wrong + bad
    set freq_wrong = "$&freq_wrong"
    echo "ratio = $ratio"
    echo "cycle_charge_fc = $&cycle_fc"
  end
  destroy all
end

echo "wrong_sign_cases = $wrong"
echo "wrong_sign_cycles_freq = $freq_wrong"
echo "skipped_cases = $skipped"
echo "double_pulse_cases = $doubled"
rusage everything
.endc
.end
