pfd_width: up and dn pulse width at zero phase offset, the pump's inputs as load
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iref iref_vco bias
xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u

* reference and divided clock edges together, 100 ps source edges
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv_src div_src 0 pulse(0 {vdd} 2n 100p 100p 2.9n 20n)
xdref ref_src ref vdd 0 clock_driver
xddiv div_src div vdd 0 clock_driver

* pump at code 0 with preset low, vctrl held at mid-rail
vhigh high 0 {vdd}
xdicp0 high icp0 vdd 0 small_level_driver
xdicp1 high icp1 vdd 0 small_level_driver
xdicp2 high icp2 vdd 0 small_level_driver
xdpreset high preset vdd 0 small_level_driver
vhold vctrl 0 {vdd/2}

xdut vdd 0 ref div up upb dn dnb pfd
xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref charge_pump

* wire loads of the ports, as in the top level
cw_ref ref 0 10f
cw_div div 0 12f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 10f

* The operating point leaves both halves of the detector near mid-rail, so
* the dynamic nodes start precharged and the second cycle is measured.
.ic v(xdut.xref.a)={vdd} v(xdut.xref.b)={vdd} v(xdut.xdiv.a)={vdd} v(xdut.xdiv.b)={vdd}

.options method=trap
.control
tran 1p 25n 0 5p
meas tran vdd_now find v(vdd) at=1n
let half = vdd_now/2
meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
let up_ps = up_width*1e12
let dn_ps = dn_width*1e12
echo "reset_width_ps = $&up_ps"
echo "reset_width_ps = $&dn_ps"
rusage everything
.endc
.end
