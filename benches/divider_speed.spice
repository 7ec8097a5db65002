divider_speed: division by 7 and 11 at 1.2 times band 7 with vctrl at vdd

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/divider.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

.include divider_circuit.spice

* The plain Newton solve of the dividers' operating point fails, and so do
* both gmin stepping runs after it, until source stepping converges after
* about 3,000 iterations. Gmin stepping from the start converges in about 200.
.option noopiter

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
* checks 200 MHz, below any start-up band, for the held tspc nodes, over
* three. The search for the highest frequency is make divider_search.
* Each ratio runs alone, until about three clock cycles after the rising edge
* that ends its last period. The clock edges set the time points, so the step
* limit is a 25th of a cycle at the test frequency and a 10th at 200 MHz.
foreach trial 0 1
  if $trial = 0
    set f_now = $f_test
    set periods = 10
    set steps = 25
  else
    set f_now = 200
    set periods = 3
    set steps = 10
  end

  foreach ratio 7 11
    let tclk = 1/($f_now*1e6)
    let tstep = tclk/$steps
    let release = 4.3*tclk
    let tstop = (9 + $ratio*$periods)*tclk
    set tclk = "$&tclk"
    set release = "$&release"
    alterparam tclk = $tclk
    alterparam stage = 1
    alterparam ratio = $ratio
    reset
    tran $&tstep $&tstop 0 $&tstep

    * A failed measure leaves its sentinel of 0 in place, which fails the checks below.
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
    if $trial = 0
      echo "div_ok_n$ratio = $&ok"
      echo "high_cycles_n$ratio = $&high_min"
    else
      echo "hold_ok_n$ratio = $&ok"
    end
  end
end
rusage everything
.endc
.end
