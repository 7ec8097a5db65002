.subckt output_buffer vdd vss in out
xm1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u          $ same as the oscillator's dummy loads
xm2 mid in vss vss sg13_lv_nmos w=1.25u l=0.13u       $ above 1u to pull the threshold down to vdd/2
xm3 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ taper 4.9, then 3.7 into 100 fF
xm4 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ 3:1 balances rise and fall into the load
cw_in in vss 2f
cw_mid mid vss 2f
cw_out out vss 4f
.ends output_buffer
