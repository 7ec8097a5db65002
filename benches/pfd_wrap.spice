detector near 2 pi: net charge of a reference cycle at static offsets within 1 ns of a whole period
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

* pump code 0, preset low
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
alterparam vstart = $half
reset
set wrong = 0
set skipped = 0
set doubled = 0
set pos_end = 0
set neg_end = 0
set pos_charge = 0
set neg_charge = 0

* Each case runs two cycles of the leading input and judges the second, as
* benches/pfd_range.spice does. The +-10 ns cases run first and give the
* charge slope. Near 2 pi the leading output can stay high from one cycle
* into the next, so a skipped cycle is judged by charge and not by edges.
* The largest step is 30 ps, at which no case's charge moved by more than
* 0.5 % from a run at 10 ps at tt.
set slope_pos = 0
set slope_neg = 0
foreach phase 10 -10 -19.95 -19.9 -19.8 -19.5 -19 19 19.5 19.8 19.9 19.95
  let tref = 2e-9
  let tdiv = 2e-9 + $phase*1e-9
  if $phase lt 0
    let tref = 2e-9 - $phase*1e-9
    let tdiv = 2e-9
  end
  alter @vref_src[pulse] = [ 0 $supply $&tref 100p 100p 9.9n 20n ]
  alter @vdiv_src[pulse] = [ 0 $supply $&tdiv 100p 100p 2.9n 20n ]
  let tlead = tref + 20e-9
  if $phase lt 0
    let tlead = tdiv + 20e-9
  end
  set tlead = "$&tlead"
  let tstop = tlead + 20e-9
  set tstop = "$&tstop"
  tran 10p $tstop 0 30p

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

  let good = (bad_sign + bad_skip + bad_double) lt 0.5
  if good
    if $phase gt $pos_end
      set pos_end = $phase
      set pos_charge = "$&charge_fc"
    end
    if $phase lt $neg_end
      set neg_end = $phase
      set neg_charge = "$&charge_fc"
    end
  end
  echo "phase_ns = $phase"
  echo "charge_fc = $&charge_fc"
  echo "lead_edges = $&edges"
  destroy all
end

echo "wrong_sign_cases = $wrong"
echo "skipped_cases = $skipped"
echo "double_pulse_cases = $doubled"
echo "range_pos_ns = $pos_end"
echo "range_neg_ns = $neg_end"
echo "charge_pos_end_fc = $pos_charge"
echo "charge_neg_end_fc = $neg_charge"
rusage everything
.endc
.end
