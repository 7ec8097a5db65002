* The cells of bench pfd_gain
* pfd
.subckt pfd_half vdd vss in rst set_b out outb
xm1 pre in vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 a set_fast pre vdd sg13_lv_pmos w=1u l=0.13u
xm10 a rst vss vss sg13_lv_nmos w=1u l=0.13u
xm4 b a vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5 b a eval vss sg13_lv_nmos w=1u l=0.13u
xm6 eval in vss vss sg13_lv_nmos w=1u l=0.13u
xi1p set b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n set b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsfp set_fast b vdd vdd sg13_lv_pmos w=2u l=0.13u
xsfn set_fast b vss vss sg13_lv_nmos w=1u l=0.13u
xi2p set_b set vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n set_b set vss vss sg13_lv_nmos w=1u l=0.13u
xi3p out set_b vdd vdd sg13_lv_pmos w=3u l=0.13u
xi3n out set_b vss vss sg13_lv_nmos w=1.5u l=0.13u
cw_a a vss 1f
cw_b b vss 1f
.ends pfd_half
.subckt pfd vdd vss ref div up upb dn dnb
xref vdd vss ref rst set_b_ref up upb pfd_half
xdiv vdd vss div rst set_b_div dn dnb pfd_half
xr1n rst set_b_ref vss vss sg13_lv_nmos w=1u l=0.13u
xr2n rst set_b_div vss vss sg13_lv_nmos w=1u l=0.13u
.ends pfd
* charge_pump
.subckt charge_pump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 preset iref
xmup vctrl upb vdd vdd sg13_lv_pmos w=2u l=0.5u
xmdn vctrl dn vss vss sg13_lv_nmos w=1u l=0.5u
.ends charge_pump
