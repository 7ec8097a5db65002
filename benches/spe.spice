static phase error: ref-to-div offset of zero net charge per reference cycle, pump codes 0, 2 and 7
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include stimulus.spice

.param vstart=0.6 grid_hz=30e9 settle_hz=5e9
vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* reference and divided clock through two inverters, 100 ps source edges;
* div is high for 3 ns, the narrowest pulse of the divider
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv_src div_src 0 pulse(0 {vdd} 2n 100p 100p 2.9n 20n)
xdref ref_src ref vdd 0 clock_driver
xddiv div_src div vdd 0 clock_driver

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

* fine time step
* Three sines 60 degrees apart, each on a capacitor of its own, hold the time
* step near 5 ps through their truncation error while their gate is on, from
* just before the leading clock edge to 1.3 ns after the lagging one, which
* leaves about 280 ps after the end of up and dn at the slow corner. A sine
* and a cosine alone let the step hunt, and about a third of the steps are
* rejected. The settling cycle gets a 5 GHz grid, near 25 ps, which is enough
* for the state at the start of the measured cycle. Elsewhere the pump is
* idle and the step may grow to 2 ns.
vgate gate 0 pulse(0 1 21.93n 20p 20p 1.35n 100n)
bgrid1 grid1 0 v=v(gate)*sin(2*pi*grid_hz*time)
bgrid2 grid2 0 v=v(gate)*sin(2*pi*grid_hz*time + pi/3)
bgrid3 grid3 0 v=v(gate)*sin(2*pi*grid_hz*time + 2*pi/3)
cgrid1 grid1 0 1p
cgrid2 grid2 0 1p
cgrid3 grid3 0 1p
vgate_settle gate_settle 0 pulse(0 1 1.93n 20p 20p 1.35n 100n)
bsettle1 settle1 0 v=v(gate_settle)*sin(2*pi*settle_hz*time)
bsettle2 settle2 0 v=v(gate_settle)*sin(2*pi*settle_hz*time + pi/3)
bsettle3 settle3 0 v=v(gate_settle)*sin(2*pi*settle_hz*time + 2*pi/3)
csettle1 settle1 0 1p
csettle2 settle2 0 1p
csettle3 settle3 0 1p

* detector idle and armed, filter at the control voltage under test
.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}
.ic v(vctrl)={vstart} v(xfilter.vc1)={vstart}

.options method=trap
.control
save up dn vsense#branch gate
let supply = @vsupply[dc]
set supply = "$&supply"
set pulse_errors = 0
set fine_step = 0
set fine_margin = 1

foreach code 0 2 7
  let pump_code = $code
  let input0 = $supply*(1 - (pump_code % 2))
  let input1 = $supply*(1 - (floor(pump_code/2) % 2))
  let input2 = $supply*(1 - (floor(pump_code/4) % 2))
  set icp0_n = "$&input0"
  set icp1_n = "$&input1"
  set icp2_n = "$&input2"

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
    alter vicp0_n = $icp0_n
    alter vicp1_n = $icp1_n
    alter vicp2_n = $icp2_n

    * aligned, then 20 ps to the side of the zero, then one secant step
    * more if the zero lies beyond; each offset gets a fresh transient,
    * because a cycle's charge moves by about 1 fC from the cycle before
    set shift = 0
    foreach run 1 2 3
      let delay = 2e-9 + $shift
      let gate_start = 22e-9 - 70e-12 + (($shift lt 0) * $shift)
      let settle_start = gate_start - 20e-9
      let gate_width = 1.35e-9 + abs($shift)
      let gate_off = gate_start + 20e-12 + gate_width
      set gate_off = "$&gate_off"
      alter @vdiv_src[pulse] = [ 0 $supply $&delay 100p 100p 2.9n 20n ]
      alter @vgate[pulse] = [ 0 1 $&gate_start 20p 20p $&gate_width 100n ]
      alter @vgate_settle[pulse] = [ 0 1 $&settle_start 20p 20p $&gate_width 100n ]
      tran 10p 42n 0 2n
      meas tran q integ i(vsense) from=21.5n to=41.5n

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

      * longest step inside the gate, and the least time from the end of an
      * up or dn pulse to the end of the gate
      let gated = v(gate)[1,n-1] gt 0.99
      let longest = vecmax((time[1,n-1] - time[0,n-2])*gated)
      let fine_step = longest + ($fine_step - longest)*($fine_step gt longest)
      set fine_step = "$&fine_step"
      let falls = ((high_up[0,n-2] - high_up[1,n-1]) gt 0.5) + ((high_dn[0,n-2] - high_dn[1,n-1]) gt 0.5)
      let last_fall = vecmax(time[1,n-1]*(falls gt 0)*window)
      let margin = $gate_off - last_fall
      let fine_margin = margin + ($fine_margin - margin)*($fine_margin lt margin)
      set fine_margin = "$&fine_margin"

      if $run = 1
        set q1 = "$&q"
        let step = 20e-12
        if q gt 0
          let step = -20e-12
        end
        set step = "$&step"
        set shift = $step
      end
      if $run = 2
        set q2 = "$&q"
        let offset = -($q1)*($step)/(($q2) - ($q1))
        set offset = "$&offset"
        if abs($offset) le abs($step)
          break
        end
        set shift = $offset
      end
      if $run = 3
        set q3 = "$&q"
        let offset = ($step) - ($q2)*(($offset) - ($step))/(($q3) - ($q2))
        set offset = "$&offset"
      end
    end

    let spe_ps = $offset*1e12
    echo "code = $code"
    echo "vctrl_v = $vs"
    echo "spe_ps = $&spe_ps"
  end
end
echo "pulse_errors = $pulse_errors"
let fine_step_ps = $fine_step*1e12
let fine_margin_ps = $fine_margin*1e12
echo "fine_step_ps = $&fine_step_ps"
echo "fine_margin_ps = $&fine_margin_ps"
rusage everything
.endc
.end
