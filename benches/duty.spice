duty: oscillator through the output path into 100 fF, direct and half mode, every band at three control points

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/output_buffer.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbuffer buffer_vdd 0 {vdd}

xbias vdd vss iref_cp iref_vco bias
xcp_mirror iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u

* control voltage through a source resistance, band bits static, preset low
* the control block sets vtune and the band sources for each point
vtune tune 0 0.3
rtune tune vctrl 5k
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vpreset preset 0 0
vhalf half 0 0
xvco vdd vss vctrl band0 band1 band2 half preset iref_vco vco_buf vco_div vco
cw_vco_buf vco_buf 0 2f
cw_vco_div vco_div 0 3f

* output path on its own supply, for its power
xbuffer buffer_vdd vss vco_buf vco_div half clk_out div_clk output_buffer
cclk_out clk_out 0 100f
cw_div_clk div_clk 0 3f

* divider clock buffer as the load on div_clk
xloadp1 load_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadn1 load_ckb div_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xloadp2 load_ck load_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xloadn2 load_ck load_ckb vss vss sg13_lv_nmos w=2u l=0.13u
cload_ckb load_ckb 0 1f
cload_ck load_ck 0 30f

* start the ring from a defined state rather than its balance point, and the
* halver in the state whose first output edge falls
.ic v(vco_buf)=0 v(xbuffer.q)=0

* The plain Newton solve of the operating point fails here and costs 100
* iterations before gmin stepping takes over, so gmin stepping starts at once.
.option noopiter

* Every point starts from its own operating point. After a step of vctrl or of
* the band, the band mirror and ring bias left the duty cycle 0.15 to 0.35
* points off three periods later, while a start from the operating point
* settles within the two periods that duty_post.py skips. A point runs for 3.4
* ring periods of the same point one band lower, which is slower, so one whole
* period is left to measure. The half mode skips only the first ring period,
* because its first output edge falls at the first falling ring edge, and runs
* for 5.4 such periods. That is a ring period more than a whole output period
* needs, so an output path slower by up to a ring period still leaves a whole
* period and reads as a duty error rather than as no figure. Band 0 takes 5 ns
* for its first point and the first point's period for its second. The step is
* a 65th of that ring period and at most 30 ps, because at a 50th and 40 ps the
* duty cycle at fast read up to 0.16 points high. At tt and fast every duty cycle then lay within 0.06
* points of a run at 100 steps a period.
*
* Only the ends of the control window are run, and a mode stops at the first
* band whose output lies above 550 MHz at vctrl = 0.3 V, because no later point
* is judged. In a run of every band at three points, the duty cycle at vdd/2
* lay between the two ends in every band and in both modes (tt, 123ec1e).
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set supply = "$&supply"
let half = supply/2
set half = "$&half"

* mode 0 direct, mode 1 half with the ring in its high range
foreach mode 0 1
  let level = $supply*$mode
  alter vhalf dc = $&level
  if $mode = 0
    set name = duty
    set length = 3.4
    set ratio = 1
  else
    set name = half
    set length = 5.4
    set ratio = 2
  end
  set period0 = 5n
  let above = 0
  foreach band 0 1 2 3 4 5 6 7
    if above = 0

      * band bits
      let bits = $band
      let level = $supply*(bits % 2)
      alter vband0 dc = $&level
      let level = $supply*(floor(bits/2) % 2)
      alter vband1 dc = $&level
      let level = $supply*(floor(bits/4) % 2)
      alter vband2 dc = $&level

      * point 0 and 2: vctrl at 0.30 V and vdd - 0.30 V
      foreach point 0 2
        if above = 0
          let level = 0.3 + $point*($supply/2 - 0.3)
          alter vtune dc = $&level

          * ring period bound and step
          if $point = 0
            let bound = $period0
          else
            let bound = $period2
          end
          let step = bound/65
          if step > 30e-12
            let step = 30e-12
          end
          let stop = $length*bound
          tran $&step $&stop 0 $&step
          wrdata {$name}_band{$band}_point{$point}.txt v(clk_out) v(vco_buf) v(vctrl) i(vbuffer) v(buffer_vdd) v(div_clk)

          * bound for the next band, and for the second point of band 0
          meas tran period trig v(vco_buf) val=$half rise=2 targ v(vco_buf) val=$half rise=3
          set period{$point} = "$&period"
          if $band = 0
            if $point = 0
              set period2 = "$&period"
            end
          end
          if $point = 0
            if 1/($ratio*period) > 550e6
              let above = 1
            end
          end
        end
      end
    end
  end
end
rusage everything
.endc
.end
