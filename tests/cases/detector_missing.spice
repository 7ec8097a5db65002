* The cells of bench pfd_gain
.subckt pfd_half vdd vss in rst set_b out outb
xm2 a set_fast pre vdd sg13_lv_pmos w=1u l=0.13u
xm5 b a eval vss sg13_lv_nmos w=1u l=0.13u
.ends pfd_half
.subckt pfd_top vdd vss ref div up upb dn dnb
xref vdd vss ref rst set_b_ref up upb pfd_half
xdiv vdd vss div rst set_b_div dn dnb pfd_half
.ends pfd_top
