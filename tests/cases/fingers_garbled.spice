.subckt garbled a b vdd vss
xa a b vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xb a b vdd vdd sg13_lv_pmos w=12um l=1u
.ends garbled
