divider_search: highest clock that both dividers follow, up to three times the divider_speed test frequency

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/divider.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

.include divider_circuit.spice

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

* Trial 0 checks the test frequency over ten output periods as divider_speed
* does. The search then tries three times the test frequency and, if that
* fails, halves the interval four times, over three output periods each.
set trial = 0
set pass_test = 0
set low = $f_test
set high = $f_test
repeat 6
  set periods = 3
  if $trial = 0
    set f_now = $f_test
    set periods = 10
  end
  if $trial = 1
    let f_now = 3*$f_test
    set f_now = "$&f_now"
  end
  if $trial > 1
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
  end

  if $trial = 0
    set pass_test = $pass
  end
  if $trial = 0 and $pass_test = 0
    break
  end
  if $trial > 0
    if $pass = 1
      set low = $f_now
    else
      set high = $f_now
    end
    if $trial = 1 and $pass = 1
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
