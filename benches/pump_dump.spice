pump_dump: dump node against vctrl through one-sided up and dn pulses, every code
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* detector outputs through inverters, each source holds the complement, 100 ps
* source edges: a 10 ns up pulse from 2 ns, then a 10 ns dn pulse from 25 ns
vup_n up_n 0 pulse({vdd} 0 2n 100p 100p 10n 100n)
vupb_n upb_n 0 pulse(0 {vdd} 2n 100p 100p 10n 100n)
vdn_n dn_n 0 pulse({vdd} 0 25n 100p 100p 10n 100n)
vdnb_n dnb_n 0 pulse(0 {vdd} 25n 100p 100p 10n 100n)
xdup up_n up vdd 0 level_driver
xdupb upb_n upb vdd 0 level_driver
xddn dn_n dn vdd 0 level_driver
xddnb dnb_n dnb vdd 0 level_driver

* pump code and preset, static
vicp0_n icp0_n 0 0
vicp1_n icp1_n 0 0
vicp2_n icp2_n 0 0
vpreset_n preset_n 0 {vdd}
xdicp0 icp0_n icp0 vdd 0 level_driver
xdicp1 icp1_n icp1 vdd 0 level_driver
xdicp2 icp2_n icp2 vdd 0 level_driver
xdpreset preset_n preset vdd 0 level_driver

* control voltage held by the bench
vhold vctrl 0 0.6
xdut vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref charge_pump

* wire loads of the ports
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 10f

.options method=trap
.control
save xdut.dump vctrl vdd
op
let supply = v(vdd)
set supply = "$&supply"
let vlo = 0.3
let vmid = supply/2
let vhi = supply - 0.3
set vlo = "$&vlo"
set vmid = "$&vmid"
set vhi = "$&vhi"
set worst = 0
set worst_up = 0
set worst_dn = 0

foreach code 0 1 2 3 4 5 6 7
  let n0 = $supply*(1 - ($code % 2))
  let n1 = $supply*(1 - (floor($code/2) % 2))
  let n2 = $supply*(1 - (floor($code/4) % 2))
  alter vicp0_n dc = $&n0
  alter vicp1_n dc = $&n1
  alter vicp2_n dc = $&n2
  foreach point $vlo $vmid $vhi
    alter vhold dc = $point
    tran 0.1n 40n 0 0.25n

    * each pulse and the 5 ns after it
    let error = abs(v(xdut.dump) - v(vctrl))*1e3
    meas tran up_mv max error from=2n to=17n
    meas tran dn_mv max error from=25n to=40n
    let up_mv = up_mv
    let dn_mv = dn_mv
    echo "code $code vctrl $point: up $&up_mv mV, dn $&dn_mv mV"
    let worst_up = $worst_up
    let worst_dn = $worst_dn
    if up_mv gt worst_up
      let worst_up = up_mv
    end
    if dn_mv gt worst_dn
      let worst_dn = dn_mv
    end
    set worst_up = "$&worst_up"
    set worst_dn = "$&worst_dn"
    destroy
  end
end
let worst = $worst_up
if $worst_dn gt worst
  let worst = $worst_dn
end
echo "dump_up_mv = $worst_up"
echo "dump_dn_mv = $worst_dn"
echo "dump_error_mv = $&worst"
rusage everything
.endc
.end
