.subckt known a b vdd vss
xa a b vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xb a b vdd vdd sg13_lv_pmos w=12u l=1u
xc y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xd a b vss vss sg13_lv_nmos w=500n l=0.13u
xr a b vss rppd w=1u l=30u
.ends known
xk1 a b vdd vss known wp=4u
xk2 a b vdd vss known wp=2u
