.subckt divider vdd vss clk ratio0 ratio1 ratio2 ratio3 reset out

* tspc back end: y precharges while ck is low and evaluates on the rising
* edge, qb follows on ck high and is held while ck is low
.subckt divider_latch vdd vss ck x q qb
xm1 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ precharge
xm2 y x ny vss sg13_lv_nmos w=0.8u l=0.13u         $ fast discharge keeps the qb dip short
xm3 ny ck vss vss sg13_lv_nmos w=0.8u l=0.13u      $ matches xm2
xm4 qb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ sets clock to q
xm5 qb ck nq vss sg13_lv_nmos w=0.5u l=0.13u       $ weaker than the y discharge
xm6 nq y vss vss sg13_lv_nmos w=0.5u l=0.13u       $ matches xm5
xm7 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u       $ static copy of qb
xm8 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u       $ half the pmos
cw_y y vss 1f
cw_ny ny vss 1f
cw_nq nq vss 1f
.ends divider_latch

* clock buffer
xm1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u      $ clk load about 4 fF with its wire
xm2 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u    $ half the pmos
xm3 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u       $ six stage clocks, fanout 4
xm4 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u       $ half the pmos
cw_clk clk vss 1f
cw_ckb ckb vss 1f
cw_ck ck vss 5f

* reset
* reset is sampled on the rising clk edge and clears every stage. The first
* rising edge that finds it low sets stage 0, so out first rises one clk cycle
* after release, and stays high for floor(n/2) cycles (3 to 5) of every n.
xm5 rb reset vdd vdd sg13_lv_pmos w=1u l=0.13u     $ fans out to six stages
xm6 rb reset vss vss sg13_lv_nmos w=0.5u l=0.13u   $ half the pmos
cw_reset reset vss 2f
cw_rb rb vss 4f

* ratio decode
* Stages 0 to k - 1 form a Johnson counter. Stage 0 takes the inverse of the
* last stage for n = 2k and of the last two for n = 2k - 1, so tapK puts stage
* K into the feedback. ratio2 is not needed to tell 7 to 11 apart.
xm7 tap2 ratio3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static, minimum
xm8 tap2 ratio3 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ static, minimum
xm9 tap3 ratio3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static
xm10 tap3 ratio1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ static
xm11 tap3 ratio3 ntap3 vss sg13_lv_nmos w=0.3u l=0.13u $ static, 2-stack
xm12 ntap3 ratio1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static, 2-stack
xm13 plow ratio1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ static, 2-stack
xm14 low ratio0 plow vdd sg13_lv_pmos w=0.6u l=0.13u   $ static, 2-stack
xm15 low ratio1 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ static, minimum
xm16 low ratio0 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ static, minimum
xm17 high ratio1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ static
xm18 high ratio0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ static
xm19 high ratio1 nhigh vss sg13_lv_nmos w=0.3u l=0.13u $ static, 2-stack
xm20 nhigh ratio0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static, 2-stack
xm21 ptap4 tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ static, 2-stack
xm22 tap4 low ptap4 vdd sg13_lv_pmos w=0.6u l=0.13u    $ static, 2-stack
xm23 tap4 tap2 vss vss sg13_lv_nmos w=0.15u l=0.13u    $ static, minimum
xm24 tap4 low vss vss sg13_lv_nmos w=0.15u l=0.13u     $ static, minimum
xm25 ptap5 tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ static, 2-stack
xm26 tap5 high ptap5 vdd sg13_lv_pmos w=0.6u l=0.13u   $ static, 2-stack
xm27 tap5 tap2 vss vss sg13_lv_nmos w=0.15u l=0.13u    $ static, minimum
xm28 tap5 high vss vss sg13_lv_nmos w=0.15u l=0.13u    $ static, minimum
cw_ratio0 ratio0 vss 2f
cw_ratio1 ratio1 vss 2f
cw_ratio2 ratio2 vss 1f
cw_ratio3 ratio3 vss 2f
cw_tap2 tap2 vss 2f
cw_tap3 tap3 vss 1f
cw_ntap3 ntap3 vss 1f
cw_plow plow vss 1f
cw_low low vss 1f
cw_high high vss 1f
cw_nhigh nhigh vss 1f
cw_ptap4 ptap4 vss 1f
cw_tap4 tap4 vss 1f
cw_ptap5 ptap5 vss 1f
cw_tap5 tap5 vss 1f

* feedback, a = not(tap2*s2 + tap3*s3), b = not(tap4*s4 + tap5*s5)
xm29 pa tap2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u   $ critical path, 2-stack
xm30 pa s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ critical path, 2-stack
xm31 a tap3 pa vdd sg13_lv_pmos w=1.2u l=0.13u     $ critical path, 2-stack
xm32 a s3 pa vdd sg13_lv_pmos w=1.2u l=0.13u       $ critical path, 2-stack
xm33 a tap2 na2 vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm34 na2 s2 vss vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm35 a tap3 na3 vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm36 na3 s3 vss vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm37 pb tap4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u   $ critical path, 2-stack
xm38 pb s4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ critical path, 2-stack
xm39 b tap5 pb vdd sg13_lv_pmos w=1.2u l=0.13u     $ critical path, 2-stack
xm40 b s5 pb vdd sg13_lv_pmos w=1.2u l=0.13u       $ critical path, 2-stack
xm41 b tap4 nb4 vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm42 nb4 s4 vss vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm43 b tap5 nb5 vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
xm44 nb5 s5 vss vss sg13_lv_nmos w=0.6u l=0.13u    $ half the pmos
cw_pa pa vss 1f
cw_a a vss 1f
cw_na2 na2 vss 1f
cw_na3 na3 vss 1f
cw_pb pb vss 1f
cw_b b vss 1f
cw_nb4 nb4 vss 1f
cw_nb5 nb5 vss 1f

* The clocked pmos of each first stage sits next to its output node. With the
* logic next to the output instead, a pull-up branch that turns on while ck is
* high shares its charge with x and corrupts the stage at low clock rates.

* stage 0, d = rb*a*b
xm45 x0 ck p0 vdd sg13_lv_pmos w=1.2u l=0.13u      $ pull-up of the 3-stack stage
xm46 p0 rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ matches xm45
xm47 p0 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u      $ matches xm45
xm48 p0 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u      $ matches xm45
xm49 x0 a n0a vss sg13_lv_nmos w=0.9u l=0.13u      $ 3-stack on the critical path
xm50 n0a b n0b vss sg13_lv_nmos w=0.9u l=0.13u     $ 3-stack on the critical path
xm51 n0b rb vss vss sg13_lv_nmos w=0.9u l=0.13u    $ static input next to the rail
xl0 vdd vss ck x0 s0 sb0 divider_latch
cw_p0 p0 vss 1f
cw_x0 x0 vss 1f
cw_n0a n0a vss 1f
cw_n0b n0b vss 1f
cw_s0 s0 vss 2f
cw_sb0 sb0 vss 1f

* stage 1, d = rb*s0
xm52 x1 ck p1 vdd sg13_lv_pmos w=0.8u l=0.13u      $ 2-stack pull-up
xm53 p1 rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm52
xm54 p1 s0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm52
xm55 x1 s0 n1 vss sg13_lv_nmos w=0.5u l=0.13u      $ 2-stack pull-down
xm56 n1 rb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ matches xm55
xl1 vdd vss ck x1 s1 sb1 divider_latch
cw_p1 p1 vss 1f
cw_x1 x1 vss 1f
cw_n1 n1 vss 1f
cw_s1 s1 vss 1f
cw_sb1 sb1 vss 1f

* stage 2, d = rb*s1*(s0 + s2)
* The s0 + s2 term breaks every illegal cycle of the counter for all sixteen
* ratio codes, so it recovers without reset after an upset.
xm57 x2 ck p2 vdd sg13_lv_pmos w=1.2u l=0.13u      $ pull-up of the 3-stack stage
xm58 p2 rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ matches xm57
xm59 p2 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ matches xm57
xm60 p2s s0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ matches xm57
xm61 p2 s2 p2s vdd sg13_lv_pmos w=1.2u l=0.13u     $ matches xm57
xm62 x2 s1 n2a vss sg13_lv_nmos w=0.6u l=0.13u     $ 3-stack pull-down
xm63 n2a s0 n2b vss sg13_lv_nmos w=0.6u l=0.13u    $ 3-stack pull-down
xm64 n2a s2 n2b vss sg13_lv_nmos w=0.6u l=0.13u    $ 3-stack pull-down
xm65 n2b rb vss vss sg13_lv_nmos w=0.6u l=0.13u    $ 3-stack pull-down
xl2 vdd vss ck x2 s2 sb2 divider_latch
cw_p2 p2 vss 1f
cw_p2s p2s vss 1f
cw_x2 x2 vss 1f
cw_n2a n2a vss 1f
cw_n2b n2b vss 1f
cw_s2 s2 vss 3f
cw_sb2 sb2 vss 1f

* stage 3, d = rb*s2
xm66 x3 ck p3 vdd sg13_lv_pmos w=0.8u l=0.13u      $ 2-stack pull-up
xm67 p3 rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm66
xm68 p3 s2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm66
xm69 x3 s2 n3 vss sg13_lv_nmos w=0.5u l=0.13u      $ 2-stack pull-down
xm70 n3 rb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ matches xm69
xl3 vdd vss ck x3 s3 sb3 divider_latch
cw_p3 p3 vss 1f
cw_x3 x3 vss 1f
cw_n3 n3 vss 1f
cw_s3 s3 vss 3f
cw_sb3 sb3 vss 1f

* stage 4, d = rb*s3
xm71 x4 ck p4 vdd sg13_lv_pmos w=0.8u l=0.13u      $ 2-stack pull-up
xm72 p4 rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm71
xm73 p4 s3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm71
xm74 x4 s3 n4 vss sg13_lv_nmos w=0.5u l=0.13u      $ 2-stack pull-down
xm75 n4 rb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ matches xm74
xl4 vdd vss ck x4 s4 sb4 divider_latch
cw_p4 p4 vss 1f
cw_x4 x4 vss 1f
cw_n4 n4 vss 1f
cw_s4 s4 vss 3f
cw_sb4 sb4 vss 1f

* stage 5, d = rb*s4
xm76 x5 ck p5 vdd sg13_lv_pmos w=0.8u l=0.13u      $ 2-stack pull-up
xm77 p5 rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm76
xm78 p5 s4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ matches xm76
xm79 x5 s4 n5 vss sg13_lv_nmos w=0.5u l=0.13u      $ 2-stack pull-down
xm80 n5 rb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ matches xm79
xl5 vdd vss ck x5 s5 sb5 divider_latch
cw_p5 p5 vss 1f
cw_x5 x5 vss 1f
cw_n5 n5 vss 1f
cw_s5 s5 vss 3f
cw_sb5 sb5 vss 1f

* output driver
xm81 ob s0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u     $ light load on s0
xm82 ob s0 vss vss sg13_lv_nmos w=0.4u l=0.13u     $ half the pmos
xm83 out ob vdd vdd sg13_lv_pmos w=3u l=0.13u      $ 15 fF of detector and logic
xm84 out ob vss vss sg13_lv_nmos w=1.5u l=0.13u    $ half the pmos
cw_ob ob vss 1f
cw_out out vss 3f
.ends divider
