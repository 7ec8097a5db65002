vco: band tuning curves in both ranges at vctrl 0.30 V, vdd/2 and vdd - 0.30 V

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include stimulus.spice

* supplies, the oscillator on its own source for its power
vdd vdd 0 {vdd}
vvco vco_supply 0 {vdd}

* bias, with the pump's input diode on the other output
xbias vdd 0 iref_cp iref_vco bias
xcp iref_cp iref_cp vdd vdd sg13_lv_pmos w=2u l=2u

* control voltage through a source resistance, static band and preset
vtune tune 0 0.3
rtune tune vctrl 5k
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vrange range 0 0
vpreset preset 0 0

xvco vco_supply 0 vctrl band0 band1 band2 range preset iref_vco out_buf out_div vco

* output buffer first stage, and its second stage of 12u over 4u
xbuf_p buf_mid out_buf vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_n buf_mid out_buf 0 0 sg13_lv_nmos w=1.25u l=0.13u
cbuf_mid buf_mid 0 20f

* divider clock input, about 10 fF with its route
xdiv_p div_mid out_div vdd vdd sg13_lv_pmos w=1u l=0.13u
xdiv_n div_mid out_div 0 0 sg13_lv_nmos w=0.5u l=0.13u
cdiv_route out_div 0 6f
cdiv_mid div_mid 0 3f

* The operating point holds the ring at its metastable point. One stage
* starts low so it oscillates at once.
.ic v(xvco.ring1)=0

.options method=trap

.control
op
let vdd_now = v(vdd)
let half = vdd_now/2
let vc_high = vdd_now - 0.3
set vdd_now = "$&vdd_now"
set half = "$&half"
set vc_points = ( 0.3 "$&half" "$&vc_high" )

* Each run counts out_div from rise 3 to rise 9, after start-up. A run
* stops 9.5 periods of the slowest point measured before it that is known
* to be slower after 1 ns, so a band whose first point is slower than the
* band before it finds no 9th rise and runs again to the full stop time. The
* step comes from the period measured just before, and a run with fewer than
* 52 steps a cycle runs again with its own period. vco_post.py checks the
* steps a cycle and the settling. The high range starts from guesses at
* half the low range's periods.
foreach range 0 1
  if $range = 0
    set table = vco_table.txt
    set band_period = 5e-9
    set short_period = 2.17e-9
    set reference = 4.75e-9
    alter vrange dc = 0
  else
    set table = vco_half_table.txt
    set band_period = 2.5e-9
    set short_period = 1.08e-9
    set reference = 2.4e-9
    alter vrange dc = $vdd_now
  end
  let full = 1e-9 + 9.5*$reference
  set full = "$&full"
  echo "vdd $vdd_now" > $table
  echo "band vctrl t_first t_middle t_last i_vco step" >> $table

  foreach band 0 1 2 3 4 5 6 7 8
    * band 8 is band 7 with vctrl at vdd, for the speed of the divider and halver
    if $band = 8
      set code = 7
      set points = $vdd_now
    else
      set code = $band
      set points = ( $vc_points )
    end
    let b0 = $code % 2
    let b1 = floor($code/2) % 2
    let b2 = floor($code/4) % 2
    let vb0 = b0*$vdd_now
    let vb1 = b1*$vdd_now
    let vb2 = b2*$vdd_now
    set vb0 = "$&vb0"
    set vb1 = "$&vb1"
    set vb2 = "$&vb2"
    alter vband0 dc = $vb0
    alter vband1 dc = $vb1
    alter vband2 dc = $vb2

    foreach vc $points
      let step = $short_period/50
      let stop = 1e-9 + 9.5*$reference
      set step = "$&step"
      set stop = "$&stop"
      alter vtune dc = $vc
      set attempt = 0
      set measured = 0

      * a failed meas keeps its old value, so each crossing starts at 0
      dowhile $measured = 0
        tran $step $stop 0 $step
        let t_first = 0
        let t_middle = 0
        let t_last = 0
        let i_vco = 0
        meas tran t_first when v(out_div)=$half rise=3
        meas tran t_middle when v(out_div)=$half rise=6
        meas tran t_last when v(out_div)=$half rise=9
        let attempt = $attempt + 1
        set attempt = "$&attempt"
        set measured = 1

        * too short: the full stop time, then the step from the own period
        if t_last = 0
          if $stop < $full
            set stop = $full
            set measured = 0
          end
        else
          meas tran i_vco avg i(vvco) from=t_first to=t_last
          let period = (t_last - t_first)/6
          if period lt 52*$step
            if $attempt < 3
              let step = period/62.5
              set step = "$&step"
              set measured = 0
            end
          end
        end
      end

      echo "$code $vc $&t_first $&t_middle $&t_last $&i_vco $step" >> $table
      if t_last > 0
        let short = period/1.25
        set period = "$&period"
        set short_period = "$&short"
        set reference = $period
        if $vc = 0.3
          set band_period = $period
        end
      end
    end
    let short = $band_period/1.5
    set short_period = "$&short"
    set reference = $band_period
  end
end
rusage everything
.endc

.end
