pump_match: up and down currents of every code over the control window
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* logic inputs through inverters, each source holds the complement
vup_n up_n 0 0
vupb_n upb_n 0 0
vdn_n dn_n 0 0
vdnb_n dnb_n 0 0
vicp0_n icp0_n 0 0
vicp1_n icp1_n 0 0
vicp2_n icp2_n 0 0
vpreset_n preset_n 0 {vdd}
xdup up_n up vdd 0 level_driver
xdupb upb_n upb vdd 0 level_driver
xddn dn_n dn vdd 0 level_driver
xddnb dnb_n dnb vdd 0 level_driver
xdicp0 icp0_n icp0 vdd 0 level_driver
xdicp1 icp1_n icp1 vdd 0 level_driver
xdicp2 icp2_n icp2 vdd 0 level_driver
xdpreset preset_n preset vdd 0 level_driver

* control voltage held by the bench; its current is the pump output
vhold vctrl 0 0.6
xdut vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref charge_pump

* wire loads of the ports
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 10f

.control
op
let supply = v(vdd)
set supply = "$&supply"

* window from 0.30 V to vdd - 0.30 V in equal steps of at most 50 mV
let span = $supply - 0.6
let points = ceil(span/0.05)
let step = span/points
set step = "$&step"
let vhi = $supply - 0.3 + step/10
set vhi = "$&vhi"
set worst = 0

foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let n0 = $supply*(1 - b0)
  let n1 = $supply*(1 - b1)
  let n2 = $supply*(1 - b2)
  alter vicp0_n dc = $&n0
  alter vicp1_n dc = $&n1
  alter vicp2_n dc = $&n2

  * up on, down to the dump node
  alter vup_n dc = 0
  alter vupb_n dc = $supply
  alter vdn_n dc = $supply
  alter vdnb_n dc = 0
  dc vhold 0.3 $vhi $step
  set up_plot = $curplot

  * down on, up to the dump node
  alter vup_n dc = $supply
  alter vupb_n dc = 0
  alter vdn_n dc = 0
  alter vdnb_n dc = $supply
  dc vhold 0.3 $vhi $step

  let iup = {$up_plot}.vhold#branch
  let idn = -vhold#branch
  let mismatch = vecmax(200*abs(iup - idn)/(iup + idn))
  let worst = $worst
  if mismatch gt worst
    let worst = mismatch
  end
  set worst = "$&worst"
  let iup_min = vecmin(iup)*1e6
  let idn_min = vecmin(idn)*1e6
  echo "code = $code"
  echo "icp_up_min_ua = $&iup_min"
  echo "icp_dn_min_ua = $&idn_min"
  echo "code_mismatch_pct = $&mismatch"
end
echo "mismatch_pct = $worst"
rusage everything
.endc
.end
