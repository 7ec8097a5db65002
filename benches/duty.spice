duty: oscillator through the output buffer into 100 fF, every band at three control points

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

* point 0, 1, 2: vctrl at 0.30 V, vdd/2 and vdd - 0.30 V
.param point=1 bit0=0 bit1=0 bit2=0

vdd vdd 0 {vdd}
vss vss 0 0
vbuffer buffer_vdd 0 {vdd}

xbias vdd vss iref_cp iref_vco bias
xcp_mirror iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u

* control voltage through a source resistance, band bits static, preset low
vtune tune 0 {point == 0 ? 0.3 : (point == 1 ? vdd/2 : vdd - 0.3)}
rtune tune vctrl 5k
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vpreset preset 0 0
xvco vdd vss vctrl band0 band1 band2 preset iref_vco vco_buf vco_div vco
cw_vco_buf vco_buf 0 2f
cw_vco_div vco_div 0 3f

* buffer on its own supply, for its power
xbuffer buffer_vdd vss vco_buf clk_out output_buffer
cclk_out clk_out 0 100f

* divider clock buffer as the load on the divider tap
xloadp1 load_ckb vco_div vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb vco_div vss vss sg13_lv_nmos w=0.5u l=0.13u
xloadp2 load_ck load_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xloadn2 load_ck load_ckb vss vss sg13_lv_nmos w=2u l=0.13u
cload_ckb load_ckb 0 1f
cload_ck load_ck 0 30f

* start the ring from a defined state rather than its balance point
.ic v(vco_buf)=0

* Each point is written out for benches/duty_post.py, which measures after
* 4 ns. The step for the next point is set from the period just measured, for
* 50 steps a cycle at up to 1.3 times this frequency. Each band stops after
* 4.5 periods of the band before at vctrl = 0.30 V, its slowest point, which
* leaves duty_post.py two whole periods after 4 ns and one to spare. Band 0
* stops at 20 ns.
.control
set wr_singlescale
set wr_vecnames
set step = 20p
set stop = 20n
foreach band 0 1 2 3 4 5 6 7
  let bits = $band
  let bit0 = bits % 2
  let bit1 = floor(bits/2) % 2
  let bit2 = floor(bits/4) % 2
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  foreach point 0 1 2
    alterparam point = $point
    reset
    tran $step $stop 0 $step
    set file = duty_band{$band}_point{$point}.txt
    wrdata $file v(clk_out) v(vco_buf) v(vctrl) i(vbuffer) v(buffer_vdd)
    let half = v(buffer_vdd)[0]/2
    meas tran period trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=3
    if $point = 0
      let next_stop = 4e-9 + 4.5*period
      set next_stop = "$&next_stop"
    end
    let step = period/65
    set step = "$&step"
  end
  set stop = $next_stop
end
rusage everything
.endc
.end
