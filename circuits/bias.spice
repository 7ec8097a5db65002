.subckt bias vdd vss iref_cp iref_vco

* four equal rppd segments, the unit of every matched resistor here
.subckt bias_rseg4 a b bn
xr1 a s1 bn rppd w=1u l=10u
xr2 s1 s2 bn rppd w=1u l=10u
xr3 s2 s3 bn rppd w=1u l=10u
xr4 s3 b bn rppd w=1u l=10u
cw_s1 s1 bn 1f
cw_s2 s2 bn 1f
cw_s3 s3 bn 1f
.ends bias_rseg4

* beta multiplier
xm1 n1 n1 vss vss sg13_lv_nmos w=4u l=4u              $ weak inversion, ptat core
xm2 pg n1 nr vss sg13_lv_nmos w=4u l=4u m=4           $ 4x xm1 for the drop across rb
xm3 pg pg vdd vdd sg13_lv_pmos w=8u l=4u              $ wide for headroom at ss and -40 c
xm4 n1 pg vdd vdd sg13_lv_pmos w=8u l=4u              $ matches xm3
xrb1 nr rb1 vss bias_rseg4                            $ 12 segments, about 2.5 ua at tt
xrb2 rb1 rb2 vss bias_rseg4
xrb3 rb2 vss vss bias_rseg4

* start-up latch
* h starts low on xc1, so hb is high and xm19 pulls pg down until the
* core current through xm15 lifts h. Once h is high no branch conducts.
xm15 h pg vdd vdd sg13_lv_pmos w=8u l=4u m=2          $ 2x core current, beats xm16
xm16 h hb vss vss sg13_lv_nmos w=0.15u l=10u          $ weak, only defines h while the core is off
xc1 h vss cap_cmim w=10u l=10u                        $ 150 ff, holds h low while vdd rises
xm17 hb h vdd vdd sg13_lv_pmos w=0.3u l=1u            $ minimum inverter
xm18 hb h vss vss sg13_lv_nmos w=0.3u l=1u            $ minimum inverter
xm19 pg hb vss vss sg13_lv_nmos w=0.15u l=8u          $ kick of a few ua, long to cut leakage at 125 c

* divider, vdd/2
xrd1 vdd d1 vss bias_rseg4                            $ 24 segments a side, same as the reference
xrd2 d1 d2 vss bias_rseg4
xrd3 d2 d3 vss bias_rseg4
xrd4 d3 d4 vss bias_rseg4
xrd5 d4 d5 vss bias_rseg4
xrd6 d5 tap vss bias_rseg4
xrd7 tap d7 vss bias_rseg4
xrd8 d7 d8 vss bias_rseg4
xrd9 d8 d9 vss bias_rseg4
xrd10 d9 d10 vss bias_rseg4
xrd11 d10 d11 vss bias_rseg4
xrd12 d11 vss vss bias_rseg4

* amplifier
xm5 tail n1 vss vss sg13_lv_nmos w=4u l=4u            $ copy of xm1
xm6 ld x tail vss sg13_lv_nmos w=10u l=8u             $ long for flicker, weak inversion
xm7 pgr tap tail vss sg13_lv_nmos w=10u l=8u          $ matches xm6
xm8 ld ld vdd vdd sg13_lv_pmos w=10u l=4u             $ near the density of xm10, so ld follows pgr
xm9 pgr ld vdd vdd sg13_lv_pmos w=10u l=4u            $ matches xm8
xcc pgr x cap_cmim w=40u l=40u                        $ 2.4 pf miller, about 60 deg margin

* reference
xm10 x pgr vdd vdd sg13_lv_pmos w=10u l=4u ng=2 m=4   $ weak inversion, high pgr for the amplifier
xrr1 x r1 vss bias_rseg4                              $ 24 segments, 63 kohm at tt
xrr2 r1 r2 vss bias_rseg4
xrr3 r2 r3 vss bias_rseg4
xrr4 r3 r4 vss bias_rseg4
xrr5 r4 r5 vss bias_rseg4
xrr6 r5 vss vss bias_rseg4

* output mirror
* the sinks are cascoded and the master's drain is held at theirs, because
* the consumers' inputs move from 0.41 to 0.66 v over the corners while a
* plain sink gains 21 to 32 % per volt
xm11 ngc pgr vdd vdd sg13_lv_pmos w=10.5u l=4u ng=2 m=4  $ 5 % over xm10, so that half of it is 5 ua at tt
xrc1 ngc rc1 vss rppd w=1u l=10u                      $ six segments, cascode gate 0.16 v above ng
xrc2 rc1 rc2 vss rppd w=1u l=10u
xrc3 rc2 rc3 vss rppd w=1u l=10u
xrc4 rc3 rc4 vss rppd w=1u l=10u
xrc5 rc4 rc5 vss rppd w=1u l=10u
xrc6 rc5 ng vss rppd w=1u l=10u
xm12c ng ngc nm vss sg13_lv_nmos w=2.5u l=2u m=4      $ over 0.1 v of drain-source voltage at ff and 125 c
xm12 nm ng vss vss sg13_lv_nmos w=2.5u l=8u m=4       $ narrow for the gate voltage xm12c needs, small for the start-up
xm13c iref_cp ngc ncp vss sg13_lv_nmos w=2.5u l=2u m=2  $ half of xm12c
xm13 ncp ng vss vss sg13_lv_nmos w=2.5u l=8u m=2      $ half of xm12
xm14c iref_vco ngc nvco vss sg13_lv_nmos w=2.5u l=2u m=2
xm14 nvco ng vss vss sg13_lv_nmos w=2.5u l=8u m=2

* wire loads
cw_n1 n1 vss 2f
cw_nr nr vss 2f
cw_pg pg vss 3f
cw_h h vss 1f
cw_hb hb vss 1f
cw_tail tail vss 2f
cw_ld ld vss 2f
cw_pgr pgr vss 4f
cw_x x vss 3f
cw_tap tap vss 2f
cw_ng ng vss 5f
cw_rb1 rb1 vss 1f
cw_rb2 rb2 vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_d5 d5 vss 1f
cw_d7 d7 vss 1f
cw_d8 d8 vss 1f
cw_d9 d9 vss 1f
cw_d10 d10 vss 1f
cw_d11 d11 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_ngc ngc vss 3f
cw_nm nm vss 2f
cw_ncp ncp vss 2f
cw_nvco nvco vss 2f
cw_rc1 rc1 vss 1f
cw_rc2 rc2 vss 1f
cw_rc3 rc3 vss 1f
cw_rc4 rc4 vss 1f
cw_rc5 rc5 vss 1f

.ends bias
