.subckt top a vss
xn a a vss vss sg13_lv_nmos w=1q l=0.13u
.ends top
