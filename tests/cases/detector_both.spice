* The cells of bench pfd_gain
.subckt pfd_half vdd vss in rst set_b out outb
xm2 a set_fast pre vdd sg13_lv_pmos w=1u l=0.13u
xm5 b a eval vss sg13_lv_nmos w=1u l=0.13u
.ends pfd_half
.subckt pfd vdd vss ref div up upb dn dnb
xref vdd vss ref rst set_b_ref up upb pfd_half
xdiv vdd vss div rst set_b_div dn dnb pfd_half
xxref_xm10 xref_a rst vss vss sg13_lv_nmos w=1u l=0.13u
xxdiv_xm10 xdiv_a rst vss vss sg13_lv_nmos w=1u l=0.13u
c0 xref_b vss 1f
c1 xdiv_b vss 1f
.ends pfd
