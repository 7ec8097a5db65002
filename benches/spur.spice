spur: ripple of the locked pump on vctrl and the oscillator gain, for the reference spur

.include ../circuits/bias.spice
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/vco.spice
.include stimulus.spice

* point 0, 1, 2: vctrl at 0.30 V, vdd/2 and vdd - 0.30 V
* offset: delay of the divider edge after the reference edge
* gain = 1 stops the clocks and holds vctrl from vforce, for the gain runs
.param point=1 offset=0 gain=0
.param level={point == 0 ? 0.3 : (point == 1 ? vdd/2 : vdd - 0.3)}

vdd vdd 0 {vdd}
vss vss 0 0

* The gain runs (gain = 1) hold vctrl from vforce and leave the clocks, the
* detector and the pump out, since reset re-reads the netlist. The pump's
* reference diode stands in for the pump on iref_cp, so the bias sees the
* same load in both kinds of run.
xbias vdd vss iref_cp iref_vco bias
.if (gain == 0)

* reference and divider output through inverters of the divider's output size
* The divider output is high for 5 of 11 oscillator periods at 550 MHz, as
* the divider drives it at n = 11.
vref_drive ref_drive 0 pulse({vdd} 0 2n 100p 100p 9.9n 20n)
vdiv_drive div_drive 0 pulse({vdd} 0 {2n + offset} 100p 100p 8.99n 20n)
xrefp ref ref_drive vdd vdd sg13_lv_pmos w=3u l=0.13u
xrefn ref ref_drive vss vss sg13_lv_nmos w=1.5u l=0.13u
xdivp div div_drive vdd vdd sg13_lv_pmos w=3u l=0.13u
xdivn div div_drive vss vss sg13_lv_nmos w=1.5u l=0.13u
* routes and the logic's clock pins
cref ref 0 10f
cdiv div 0 10f

* A sine and a cosine on capacitors of their own, gated on from 60 ps before
* the rising edges until the pump has switched off, hold the time step near
* 10 ps there through their truncation error. The pulses end 0.95 ns after
* the lagging edge at slow. Elsewhere only the filter and the oscillator
* move, and the step may grow to 60 ps.
vgate gate 0 pulse(0 1 {2n - 60p + min(offset, 0)} 20p 20p {1.4n + abs(offset)} 20n)
bgrid_sin grid_sin 0 v=v(gate)*sin(7.54e10*time)
bgrid_cos grid_cos 0 v=v(gate)*cos(7.54e10*time)
cgrid_sin grid_sin 0 1p
cgrid_cos grid_cos 0 1p

* detector and pump at code 7 with preset low
* Code 0 gave 2 to 3 dB less ripple than code 7 at tt (hand run).
xpfd vdd vss ref div up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl vdd vdd vdd vss iref_cp charge_pump

* The detector's dynamic nodes are set to their precharged state because the
* operating point leaves both halves near mid-rail, and the first pulse out
* of that state is 280 ps late and carries about 0.45 fC of extra charge.
.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd} v(xpfd.xdiv.a)={vdd} v(xpfd.xdiv.b)={vdd}

.else

xcp_switch cp_switch vss vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp_diode iref_cp iref_cp cp_switch vdd sg13_lv_pmos w=4u l=2u

.endif

* filter and oscillator in band 7 of the low range
xlf vctrl vss loop_filter
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vrange range 0 0
xvco vdd vss vctrl band0 band1 band2 range vss iref_vco vco_buf vco_div vco

* output buffer first stage and divider clock buffer as the oscillator's loads
xbufp buf_mid vco_buf vdd vdd sg13_lv_pmos w=2u l=0.13u
xbufn buf_mid vco_buf vss vss sg13_lv_nmos w=1.25u l=0.13u
cbuf_mid buf_mid 0 20f
xckp1 load_ckb vco_div vdd vdd sg13_lv_pmos w=1u l=0.13u
xckn1 load_ckb vco_div vss vss sg13_lv_nmos w=0.5u l=0.13u
xckp2 load_ck load_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xckn2 load_ck load_ckb vss vss sg13_lv_nmos w=2u l=0.13u
cvco_div vco_div 0 6f
cload_ck load_ck 0 30f

* control voltage source for the gain runs, open in the pump runs
vforce force 0 {level}
rforce force vctrl {gain ? 1 : 1e12}

* vctrl and c1 start at the control voltage, and one ring stage starts low
.ic v(vctrl)={level} v(xlf.vc1)={level} v(xvco.ring1)=0

.options method=trap noinit
.save v(vdd) v(vctrl) v(xlf.vc1) v(force) v(vco_div)

* Each pump run writes vctrl and the c1 node for benches/spur_post.py, which
* interpolates the two runs of a point to zero net charge. The first run
* starts from the offset extrapolated from the points before, the second
* moves the divider edge by the net charge of the first over the charge
* slope of the point before (the nominal code 7 current at first). The
* two measured cycles start 9 ns after the first pulse, since the filter
* starts at the control voltage, and two more settling cycles moved the
* locked ripple by under 1 % at tt. The ripple is tens of microvolts, and
* a 20 ps step limit moved it by 1.4 dB, all of it inside the pump pulse,
* so the step is held near 10 ps only there. Every spur then stayed within
* 0.1 dB of a run at a 10 ps limit throughout at tt and slow, and within
* 0.4 dB at fast.
.control
set wr_singlescale
set wr_vecnames

* windows, filter caps for the charge count, first charge slope
set period = 20e-9
set cycles = 2
set start = 11e-9
let value = $start + $cycles*$period
set finish = "$&value"
let value = $finish + 0.5e-9
set stop = "$&value"
set c1 = 20e-12
set c2 = 1e-12
set slope = 55e-6
echo "start $start" > spur_runs.txt
echo "cycles $cycles" >> spur_runs.txt
echo "point vctrl offset file" >> spur_runs.txt

set guess = 0
foreach point 0 1 2
  alterparam point = $point
  alterparam offset = $guess
  reset
  tran 5p $stop 0 60p
  let level = v(force)[0]
  wrdata spur_p{$point}_a.txt v(vctrl) v(xlf.vc1)
  echo "$point $&level $guess spur_p{$point}_a.txt" >> spur_runs.txt
  meas tran vc1_start find v(xlf.vc1) at=$start
  meas tran vc1_end find v(xlf.vc1) at=$finish
  meas tran vctrl_start find v(vctrl) at=$start
  meas tran vctrl_end find v(vctrl) at=$finish
  let charge = ($c1*(vc1_end - vc1_start) + $c2*(vctrl_end - vctrl_start))/$cycles
  set charge_a = "$&charge"
  let move = -charge/$slope
  if abs(move) < 5e-12
    if charge > 0
      let move = -5e-12
    else
      let move = 5e-12
    end
  end
  if abs(move) > 100e-12
    let move = 100e-12*move/abs(move)
  end
  let value = $guess + move
  set offset_b = "$&value"

  alterparam offset = $offset_b
  reset
  tran 5p $stop 0 60p
  let level = v(force)[0]
  wrdata spur_p{$point}_b.txt v(vctrl) v(xlf.vc1)
  echo "$point $&level $offset_b spur_p{$point}_b.txt" >> spur_runs.txt
  meas tran vc1_start find v(xlf.vc1) at=$start
  meas tran vc1_end find v(xlf.vc1) at=$finish
  meas tran vctrl_start find v(vctrl) at=$start
  meas tran vctrl_end find v(vctrl) at=$finish
  let charge = ($c1*(vc1_end - vc1_start) + $c2*(vctrl_end - vctrl_start))/$cycles
  let value = (charge - $charge_a)/($offset_b - $guess)
  set slope = "$&value"
  let value = $guess + ($offset_b - $guess)*$charge_a/($charge_a - charge)
  set lock = "$&value"
  if $point = 0
    set guess = $lock
  else
    let value = 2*$lock - $lock_before
    set guess = "$&value"
  end
  set lock_before = $lock
  destroy all
end

* gain runs: every band at 25 mV either side of each point, out_div counted
* from its 2nd to its 6th rise. Step and stop time come from the periods
* measured before, as in the oscillator bench. The stop leaves at least 0.6
* periods after the 6th rise at tt, slow and fast. A failed meas keeps its
* old value, so both crossings start at 0 and a missing one fails the post.
alterparam gain = 1
alterparam point = 0
reset

* The supply is read here, because a plain operating point of the pump
* runs' netlist fails at the fast corner with the step sources in it, while
* their transients converge from the .ic.
op
let value = v(vdd)
set vdd_now = "$&value"
let value = $vdd_now/2
set half = "$&value"
let value = $vdd_now - 0.3
set high = "$&value"
set delta = 0.025

* the low range, then the high range of half mode at twice the frequency
foreach range 0 1
if $range = 0
  set table = gain_table.txt
  set band_period = 6e-9
  set short_period = 2.5e-9
else
  set table = gain_table_high.txt
  set band_period = 3e-9
  set short_period = 1.25e-9
end
let value = $range*$vdd_now
alter vrange dc = $&value
echo "delta $delta" > $table
echo "band point vctrl t_first t_last periods" >> $table
foreach band 0 1 2 3 4 5 6 7
  let value = ($band % 2)*$vdd_now
  alter vband0 dc = $&value
  let value = (floor($band/2) % 2)*$vdd_now
  alter vband1 dc = $&value
  let value = (floor($band/4) % 2)*$vdd_now
  alter vband2 dc = $&value
  set long_period = $band_period
  set point = 0
  foreach center 0.3 $half $high
    foreach side -1 1
      let value = $center + $side*$delta
      set level = "$&value"
      alter vforce dc = $level
      let value = $short_period/55
      set step = "$&value"
      let value = 1e-9 + 6*$long_period
      set tstop = "$&value"
      tran $step $tstop 0 $step
      let t_first = 0
      let t_last = 0
      meas tran t_first when v(vco_div)=$half rise=2
      meas tran t_last when v(vco_div)=$half rise=6
      echo "$band $point $level $&t_first $&t_last 4" >> $table
      let value = (t_last - t_first)/4
      set short_period = "$&value"
      let value = 1.05*value
      set long_period = "$&value"
      if $point = 0
        if $side = -1
          set band_period = $long_period
        end
      end
      destroy all
    end
    let value = $point + 1
    set point = "$&value"
  end
end
end
rusage everything
.endc

.end
