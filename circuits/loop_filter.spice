.subckt loop_filter vctrl vss

* r, 20 kohm in eight w = 1 um segments
xr1 vctrl r1 vss rppd w=1u l=9.47u     $ same width as the bias reference, so icp*r tracks
xr2 r1 r2 vss rppd w=1u l=9.47u
xr3 r2 r3 vss rppd w=1u l=9.47u
xr4 r3 r4 vss rppd w=1u l=9.47u
xr5 r4 r5 vss rppd w=1u l=9.47u
xr6 r5 r6 vss rppd w=1u l=9.47u
xr7 r6 r7 vss rppd w=1u l=9.47u
xr8 r7 vc1 vss rppd w=1u l=9.47u

* c1, 20 pf in four cells under the 8 pf limit of one cmim
xc1a vc1 vss cap_cmim w=57.7u l=57.7u
xc1b vc1 vss cap_cmim w=57.7u l=57.7u
xc1c vc1 vss cap_cmim w=57.7u l=57.7u
xc1d vc1 vss cap_cmim w=57.7u l=57.7u

* c2, 1.0 pf less the pump output (80 ff), the oscillator input (400 ff)
* and the vctrl wire (25 ff)
xc2 vctrl vss cap_cmim w=18u l=18u

* wire loads
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_r6 r6 vss 1f
cw_r7 r7 vss 1f
cw_vc1 vc1 vss 10f

.ends loop_filter
