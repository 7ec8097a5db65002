halver_speed: the output path halves exactly at 1.2 times band 7 in the high range with vctrl at vdd, from either state and from the operating point

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

.param tclk=1n stage=0 start=0

vdd vdd 0 {vdd}
vss vss 0 0

* The oscillator runs first (stage 0) with the output path as its load, then
* the output path alone on the test clock (stage 1). reset re-reads the
* netlist, so each run holds only its own devices.
.if (stage == 0)

* oscillator at band 7 in the high range, vctrl at vdd, loaded as in the loop
xbias vdd vss iref_cp iref_vco bias
xcp_mirror iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u
vtune tune 0 {vdd}
rtune tune vctrl 5k
vpreset preset 0 0
xvco vdd vss vctrl vdd vdd vdd vdd preset iref_vco vco_buf vco_div vco
xbuffer vdd vss vco_buf vco_div vdd clk_out div_clk output_buffer
cclk_out clk_out 0 100f
cw_vco_buf vco_buf 0 2f
cw_vco_div vco_div 0 3f
cw_div_clk div_clk 0 3f
xloadp1 load_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb div_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
cload_ckb load_ckb 0 1f
.ic v(vco_buf)=0

.else

* test clock with edges of an eighth of a period, through two inverters
vsource source 0 pulse(0 {vdd} {tclk/4} {tclk/8} {tclk/8} {tclk*3/8} {tclk})
xdrive source in vdd vss clock_driver
cw_in in 0 2f

* output path in the half mode with its loads
xbuffer vdd vss in 0 vdd clk_out div_clk output_buffer
cclk_out clk_out 0 100f
cw_div_clk div_clk 0 3f
xloadp1 load_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb div_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
cload_ckb load_ckb 0 1f

* start 0 and 1 hold the flop's output low and high in the operating point,
* start 2 leaves it to the operating point
.if (start == 0)
.ic v(xbuffer.q)=0
.elseif (start == 1)
.ic v(xbuffer.q)={vdd}
.endif

.endif

.option noopiter

.control
* band 7 frequency in the high range
tran 16p 25n 0 16p
let half = v(vdd)[0]/2
set half = "$&half"
meas tran ring_rise4 when v(vco_buf)=$half rise=4
meas tran ring_rise12 when v(vco_buf)=$half rise=12
let f_band7_mhz = 8/(ring_rise12 - ring_rise4)/1e6
let f_test_mhz = 1.2*f_band7_mhz
print f_band7_mhz f_test_mhz
echo "halver_test_mhz = $&f_test_mhz"
let tclk = 1/(f_test_mhz*1e6)
set tclk = "$&tclk"

* Each start runs for 26 clock periods. The ten output and divider clock
* periods after the first clock period must each be two clock periods long.
set periods = 10
foreach start 0 1 2
  alterparam tclk = $tclk
  alterparam stage = 1
  alterparam start = $start
  reset
  let tstep = $tclk/25
  let tstop = 26*$tclk
  tran $&tstep $&tstop 0 $&tstep
  let tclk = $tclk

  * A failed measure leaves its sentinel of 0 in place, which fails the checks below.
  let ok = 1
  foreach node clk_out div_clk
    let k = 1
    while k <= $periods
      let t_first = 0
      let t_next = 0
      meas tran t_first when v($node)=$half rise=$&k td=$tclk
      let k = k + 1
      meas tran t_next when v($node)=$half rise=$&k td=$tclk
      let cycles = (t_next - t_first)/tclk
      if t_first = 0 or abs(cycles - 2) >= 0.5
        let ok = 0
      end
    end
  end
  echo "halver_ok_start$start = $&ok"
  echo "halver_ok = $&ok"
end
rusage everything
.endc
.end
