topaz-loop bring-up: closed loop with each block on transistors or a behavioural stand-in, N = 11, reference 2 ns late

* blocks on transistors (1) or stand-ins (0)
.param transistor_divider=1 transistor_vco=1 transistor_output_buffer=1 transistor_bias=1
.param transistor_loop_filter=1 transistor_charge_pump=1 transistor_pfd=1

.include ../circuits/divider.spice
.include ../circuits/vco.spice
.include ../circuits/output_buffer.spice
.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice
.include ../circuits/charge_pump.spice
.include ../circuits/pfd.spice
.include stimulus.spice

* stand-in characteristics at the plan's figures, and the transistor oscillator's band 4 at tt
.param ratio=11 band={transistor_vco ? 4 : 6} icp=4
.param f_band0=300e6 band_step=1.11 gain_share=0.27
.param vlock={transistor_vco ? 0.634 : vdd/2 + ln(ratio*50e6/(f_band0*band_step**band))/gain_share}
.param tvco={1/(ratio*50e6)} tstep={tvco/50} tstop=2.5u

* first reference edge 2 ns after the first divider edge
.param tdiv_first={transistor_vco ? 6.33n : 1.26n} tref_first={tdiv_first + 2n}

* stand-ins
.subckt pfd_model vdd vss ref div up upb dn dnb
aread [ref div] [ref_d div_d] threshold
ahigh one high
aup one ref_d null reset up_d upb_d flop
adn one div_d null reset dn_d dnb_d flop
areset [up_d dn_d] reset resetgate
adrive [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model high d_pullup
.model flop d_dff(clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model resetgate d_and(rise_delay=180p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

.subckt charge_pump_model vdd vss up upb dn dnb vctrl icp0 icp1 icp2 preset iref
.func on(x) {0.5 + 0.5*tanh((x - vdd/2)/0.05)}
.func room(x) {max(tanh(x/0.1), 0)}
bup vdd vctrl i={5u*(4 + on(v(icp0)) + 2*on(v(icp1)) + 4*on(v(icp2)))*on(v(up))*(1 - on(v(preset)))*room(v(vdd) - v(vctrl))}
bdn vctrl vss i={5u*(4 + on(v(icp0)) + 2*on(v(icp1)) + 4*on(v(icp2)))*on(v(dn))*(1 - on(v(preset)))*room(v(vctrl) - v(vss))}
bpreset vctrl vss i={on(v(preset))*(v(vctrl) - 0.5*v(vdd))/2.5k}
riref vdd iref 40k
.ends

.subckt loop_filter_model vctrl vss
r1 vctrl vc1 20k
c1 vc1 vss 20p
c2 vctrl vss 1p
.ends

.subckt vco_model vdd vss vctrl band0 band1 band2 range preset iref out_buf out_div
.func on(x) {0.5 + 0.5*tanh((x - vdd/2)/0.05)}
* control in GHz for the oscillator table
bfreq ghz vss v={f_band0*1e-9*band_step**(on(v(band0)) + 2*on(v(band1)) + 4*on(v(band2)))*exp(gain_share*(v(vctrl) - vdd/2))}
aring ghz ring ring
aout [ring ring] [out_buf out_div] drive
* the table starts at 1 MHz because the operating point sees the control at 0
.model ring d_osc(cntl_array=[0 0.001 10] freq_array=[1e6 1e6 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
riref vdd iref 40k
.ends

* ratio pins are ignored, the ratio comes from the parameter n
.subckt divider_model vdd vss clk ratio0 ratio1 ratio2 ratio3 reset out n=11
aread [clk] [clk_d] threshold
acount clk_d out_d count
aout [out_d] [out] drive
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model count d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

.subckt bias_model vdd vss iref_cp iref_vco
icp iref_cp vss 5u
ivco iref_vco vss 5u
.ends

.subckt output_buffer_model vdd vss in tap half out div_clk
.func on(x) {0.5 + 0.5*tanh((x - vdd/2)/0.05)}
bdrive drive vss v={v(vdd)*on(v(in))}
rdrive drive out 500
bdivider divider_drive vss v={v(vdd)*on(v(tap))}
rdivider divider_drive div_clk 500
.ends

* supplies
vsupply vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}

* reference through an inverter
vpulse pulse 0 pulse({vdd} 0 {tref_first - 50p} 100p 100p {10n - 100p} 20n)
xmp ref pulse vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u
xmn ref pulse 0 0 sg13_lv_nmos w=1u l=0.13u

* settings
vratio0 ratio0 0 {vdd}
vratio1 ratio1 0 {vdd}
vratio2 ratio2 0 0
vratio3 ratio3 0 {vdd}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vicp0 icp0 0 {vdd*(icp - 2*floor(icp/2))}
vicp1 icp1 0 {vdd*(floor(icp/2) - 2*floor(icp/4))}
vicp2 icp2 0 {vdd*floor(icp/4)}
vpreset preset 0 0

* divider reset held over the first oscillator edges and released at 5 ns
vreset_pulse reset_pulse 0 pwl(0 0 4.95n 0 5.05n {vdd})
xmp_reset div_reset reset_pulse vdd_ref vdd_ref sg13_lv_pmos w=1u l=0.13u
xmn_reset div_reset reset_pulse 0 0 sg13_lv_nmos w=0.5u l=0.13u

* loop
.if (transistor_pfd)
xpfd vdd 0 ref div up upb dn dnb pfd
.else
xpfd vdd 0 ref div up upb dn dnb pfd_model
.endif
.if (transistor_charge_pump)
xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump
.else
xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump_model
.endif
.if (transistor_loop_filter)
xfilter vctrl 0 loop_filter
.else
xfilter vctrl 0 loop_filter_model
.endif
.if (transistor_vco)
xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco
.else
xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco_model
.endif
.if (transistor_divider)
xdivider vdd 0 div_clk ratio0 ratio1 ratio2 ratio3 div_reset div divider
.else
xdivider vdd 0 div_clk ratio0 ratio1 ratio2 ratio3 div_reset div divider_model n={ratio}
.endif
.if (transistor_bias)
xbias vdd 0 iref_cp iref_vco bias
.else
xbias vdd 0 iref_cp iref_vco bias_model
.endif
.if (transistor_output_buffer)
xbuffer vdd 0 vco_buf vco_div 0 clk_out div_clk output_buffer
.else
xbuffer vdd 0 vco_buf vco_div 0 clk_out div_clk output_buffer_model
.endif
cload clk_out 0 100f

.ic v(vctrl)={vlock} v(xfilter.vc1)={vlock}

* the detector's reference half starts precharged, as preset leaves it
.if (transistor_pfd)
.ic v(xpfd.xref.a)={vdd} v(xpfd.xref.b)={vdd}
.endif

* 1 Gohm on every node lets the operating point settle the floating tspc and detector nodes
.options method=trap rshunt=1e9
.tran {tstep} {tstop} 0 {tstep}

.control
run
meas tran supply find v(vdd) at=0
let half = supply/2
meas tran vctrl_start find v(vctrl) at=0
meas tran tdiv1 when v(div)=half rise=1
meas tran tref1 when v(ref)=half rise=1
let step_ps = (tref1 - tdiv1)*1e12
print step_ps

* reference edges 105 to 124 are the last 20 whole cycles
let worst = 0
let k = 105
while k < 125
  meas tran tref when v(ref)=half rise=$&k
  let from = tref - 10n
  meas tran tdiv when v(div)=half rise=1 td=$&from
  let offset = abs(tref - tdiv)
  if offset > worst
    let worst = offset
  end
  let k = k + 1
end
let lock_error_ps = worst*1e12
print lock_error_ps
meas tran vctrl_end avg v(vctrl) from=2.3u to=2.5u
.endc

.end
