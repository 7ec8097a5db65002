.subckt top a b vss
xleaf1 a b vss leaf wn=2u
xleaf2 a b vss leaf
xr a b vss rppd w=1u l=10u
xc a vss cap_cmim w=5u l=4u
.ends top

.subckt leaf a b vss wn=1u
.subckt leaf_inner a b
xm a b a a sg13_lv_pmos w=3u l=0.5u m=2
.ends leaf_inner
xn a b vss vss sg13_lv_nmos w={wn} l=0.13u
xi a b leaf_inner
.ends leaf
