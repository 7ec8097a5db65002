divider_speed: division by 7 and 11 at 1.2 times band 7 with vctrl at vdd

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/divider.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

.param tclk=1n stage=0

vdd vdd 0 {vdd}
vss vss 0 0

* The oscillator runs alone first (stage 0), then the dividers alone on the
* test clock (stage 1). reset re-reads the netlist, so each run holds only its
* own devices.
.if (stage == 0)

* oscillator at band 7, vctrl at vdd, loaded as in the loop
xbias vdd vss iref_cp iref_vco bias
xcp_mirror iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u
vtune tune 0 {vdd}
rtune tune vctrl 5k
vpreset preset 0 0
xvco vdd vss vctrl vdd vdd vdd preset iref_vco vco_buf vco_div vco
xbuffer vdd vss vco_buf clk_out output_buffer
cclk_out clk_out 0 100f
cw_vco_buf vco_buf 0 2f
cw_vco_div vco_div 0 3f

* The tap sees only the divider's clock buffer, so that buffer stands in for
* the divider here. A whole divider on a tap that sits at mid-rail in the
* operating point keeps the operating point from converging.
xloadp1 load_ckb vco_div vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb vco_div vss vss sg13_lv_nmos w=0.5u l=0.13u
xloadp2 load_ck load_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xloadn2 load_ck load_ckb vss vss sg13_lv_nmos w=2u l=0.13u
cload_ckb load_ckb 0 1f
cload_ck load_ck 0 30f

.else

* The held tspc nodes float in the operating point. At the slow corner with
* -40 C their leakage is too small to fix them and the operating point fails,
* so every node gets 1 Tohm to ground, which no clock rate here notices.
.option rshunt=1e12

* test clock, shaped by two inverters like the oscillator's divider tap
vsource source 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
xdrive1p shaped source vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive1n shaped source vss vss sg13_lv_nmos w=0.5u l=0.13u
xdrive2p clk shaped vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive2n clk shaped vss vss sg13_lv_nmos w=1u l=0.13u
cw_clk clk 0 3f

* reset for four clock cycles
vreset reset 0 pwl(0 {vdd} {4.3*tclk} {vdd} {4.3*tclk + 50p} 0)

* dividers under test, n = 7 (0111) and n = 11 (1011)
xdiv7 vdd vss clk vdd vdd vdd vss reset div7 divider
xdiv11 vdd vss clk vdd vdd vss vdd reset div11 divider
cdiv7 div7 0 15f
cdiv11 div11 0 15f

.endif

.control
* band 7 frequency
tran 16p 40n 0 16p
let half = v(vdd)[0]/2
set half = "$&half"
meas tran vco_rise10 when v(vco_div)=$half rise=10
meas tran vco_rise20 when v(vco_div)=$half rise=20
let f_band7_mhz = 10/(vco_rise20 - vco_rise10)/1e6
let f_test_mhz = 1.2*f_band7_mhz
print f_band7_mhz f_test_mhz
set f_test = "$&f_test_mhz"

* Trial 0 checks the test frequency over ten output periods, and trial 1
* checks 200 MHz, below any start-up band, for the held tspc nodes. The search
* then tries three times the test frequency and, if that fails, halves the
* interval four times. Trials after the first run three output periods.
set trial = 0
set pass_test = 0
set low = $f_test
set high = $f_test
repeat 7
  set periods = 3
  if $trial = 0
    set f_now = $f_test
    set periods = 10
  end
  if $trial = 1
    set f_now = 200
  end
  if $trial = 2
    let f_now = 3*$f_test
    set f_now = "$&f_now"
  end
  if $trial > 2
    let f_now = ($low + $high)/2
    set f_now = "$&f_now"
  end

  let tclk = 1/($f_now*1e6)
  let tstep = tclk/50
  let release = 4.3*tclk
  let tstop = (6 + 11*($periods + 1))*tclk
  set tclk = "$&tclk"
  set release = "$&release"
  alterparam tclk = $tclk
  alterparam stage = 1
  reset
  tran $&tstep $&tstop 0 $&tstep

  * A failed measure leaves its sentinel of 0 in place, which fails the checks below.
  set pass = 1
  foreach ratio 7 11
    let ok = 1
    let high_min = 1000
    let tclk = $tclk
    let div_edge = 0
    meas tran div_edge when v(div$ratio)=$half rise=1 td=$release
    let k = 1
    while k <= $periods
      let t_rise = div_edge
      let k = k + 1
      let div_edge = 0
      let div_fall = 0
      meas tran div_edge when v(div$ratio)=$half rise=$&k td=$release
      meas tran div_fall when v(div$ratio)=$half fall=1 td=$&t_rise
      let cycles = (div_edge - t_rise)/tclk
      let high_cycles = (div_fall - t_rise)/tclk
      if t_rise = 0 or abs(cycles - $ratio) >= 0.5
        let ok = 0
      end
      if high_cycles < high_min
        let high_min = high_cycles
      end
    end
    if high_min < 2
      let ok = 0
    end
    if ok = 0
      set pass = 0
    end
    if $trial = 0
      echo "div_ok_n$ratio = $&ok"
      echo "high_cycles_n$ratio = $&high_min"
    end
    if $trial = 1
      echo "hold_ok_n$ratio = $&ok"
    end
  end

  if $trial = 0
    set pass_test = $pass
  end
  if $trial = 1 and $pass_test = 0
    break
  end
  if $trial > 1
    if $pass = 1
      set low = $f_now
    else
      set high = $f_now
    end
    if $trial = 2 and $pass = 1
      break
    end
  end
  let trial = $trial + 1
  set trial = "$&trial"
end

* the search stops at three times the test frequency
if $pass_test = 1
  echo "f_max_mhz = $low"
else
  echo "f_max_mhz = 0"
end
rusage everything
.endc
.end
