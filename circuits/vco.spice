.subckt vco vdd vss vctrl band0 band1 band2 range preset iref out_buf out_div

* four rppd segments of sixteen units of the bias reference resistor
.subckt vco_rseg4 a b bn
xr1 a s1 bn rppd w=1u l=10u m=16
xr2 s1 s2 bn rppd w=1u l=10u m=16
xr3 s2 s3 bn rppd w=1u l=10u m=16
xr4 s3 b bn rppd w=1u l=10u m=16
cw_s1 s1 bn 1f
cw_s2 s2 bn 1f
cw_s3 s3 bn 1f
.ends vco_rseg4

* unit current
xmi iref iref vdd vdd sg13_lv_pmos w=2u l=2u          $ 5 ua diode, the input the bias sink is sized for
xmc unit iref vdd vdd sg13_lv_pmos w=2u l=2u m=4      $ 20 ua, for a fast preset settling
xmd unit unit vss vss sg13_lv_nmos w=1u l=2u m=4      $ long for flicker

* unit filter
* The resistor is shorted while preset is high, so the filter follows the bias
* start-up and the band search without its 8 us time constant.
xrf unit unit_filt vss rppd w=0.5u l=1923u             $ 1 mohm, corner 20 khz at tt and 25 khz at fast
xcf unit_filt vss cap_cmim w=73u l=73u                 $ 8 pf
xfn unit preset unit_filt vss sg13_lv_nmos w=1u l=0.13u       $ a few kohm against 1 mohm
xfp unit preset_b unit_filt vdd sg13_lv_pmos w=2u l=0.13u     $ twice the nmos
xpn preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum inverter
xpp preset_b preset vdd vdd sg13_lv_pmos w=1u l=0.13u
* The high range takes xmv's share of the unit current off the sum, so that
* the tuning current's share, and with it each band's relative span, rises
* by about a quarter against the ring's compression at twice the current.
xmu sum unit_filt vss vss sg13_lv_nmos w=1u l=2u m=104  $ 26x xmd, 520 ua into the sum
xmv unit_low unit_filt vss vss sg13_lv_nmos w=1u l=2u m=24  $ 120 ua more in the low range
xsv sum range_b unit_low vss sg13_lv_nmos w=2u l=0.13u m=8

* tuning current
* The tuning current joins the unit current ahead of the band mirror, so each
* band's span scales with its frequency and kvco/n holds over n. An nmos and a
* pmos degenerated pair cover the whole window, where one type alone is off
* at one end.
xtn sum vctrl tune_n vss sg13_lv_nmos w=2u l=1u m=16     $ narrow, its gate drop keeps drain headroom at vdd - 0.3 v
xrn1 tune_n rn1 vss vco_rseg4                          $ 20 segments, 3.3 kohm, sets the band span
xrn2 rn1 rn2 vss vco_rseg4
xrn3 rn2 rn3 vss vco_rseg4
xrn4 rn3 rn4 vss vco_rseg4
xrn5 rn4 vss vss vco_rseg4
xtp sum vctrl tune_p vdd sg13_lv_pmos w=4u l=1u m=16     $ same for vctrl = 0.3 v
xrp1 vdd rp1 vss vco_rseg4                             $ as xrn
xrp2 rp1 rp2 vss vco_rseg4
xrp3 rp2 rp3 vss vco_rseg4
xrp4 rp3 rp4 vss vco_rseg4
xrp5 rp4 tune_p vss vco_rseg4

* band mirror
* Legs are switched at their drains, so a band change does not disturb sum
* or the filtered gate. The base is 4.5 units and the band steps are 1, 2 and
* 4 units, built from half-unit devices.
xms sum sum vdd vdd sg13_lv_pmos w=7u l=1u m=64       $ 7 half units, puts band 0 near 315 mhz at fast
xlb leg_base sum vdd vdd sg13_lv_pmos w=4u l=1u m=144 $ base of 4.5 units, long for flicker
xl0 leg0 sum vdd vdd sg13_lv_pmos w=4u l=1u m=32      $ 1 unit
xl1 leg1 sum vdd vdd sg13_lv_pmos w=4u l=1u m=64      $ 2 units
xl2 leg2 sum vdd vdd sg13_lv_pmos w=4u l=1u m=128     $ 4 units
xsb leg_base vss bias_n vdd sg13_lv_pmos w=2u l=0.13u m=144   $ always on, matches the band switches
xs0 leg0 band0_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=32    $ pmos, an nmos switch lacks gate drive at slow
xs1 leg1 band1_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=64
xs2 leg2 band2_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=128
xb0n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum inverters
xb0p band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p band2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* high range legs
* Copies of the legs, switched at their drains like the others, add to the
* ring current while range is high. The band steps get a larger share than
* the base, because the ring compresses towards the top of the range. The
* copies are half as long as the legs, because their gates load sum in both
* ranges and sum's pole lies in the loop.
xhb high_base sum vdd vdd sg13_lv_pmos w=2u l=0.5u m=293    $ short for a small load on sum
xh0 high0 sum vdd vdd sg13_lv_pmos w=2u l=0.5u m=103         $ same
xh1 high1 sum vdd vdd sg13_lv_pmos w=2u l=0.5u m=206
xh2 high2 sum vdd vdd sg13_lv_pmos w=2u l=0.5u m=411
xshb high_base range_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=293
xsh0 high0 high0_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=103
xsh1 high1 high1_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=206
xsh2 high2 high2_b bias_n vdd sg13_lv_pmos w=2u l=0.13u m=411
xrn range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum inverter
xrp range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u
xh0n high0_b range h0 vss sg13_lv_nmos w=1u l=0.13u            $ nand of range and band0
xh0m h0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
xh0p high0_b range vdd vdd sg13_lv_pmos w=1u l=0.13u
xh0q high0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xh1n high1_b range h1 vss sg13_lv_nmos w=1u l=0.13u
xh1m h1 band1 vss vss sg13_lv_nmos w=1u l=0.13u
xh1p high1_b range vdd vdd sg13_lv_pmos w=1u l=0.13u
xh1q high1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xh2n high2_b range h2 vss sg13_lv_nmos w=1u l=0.13u
xh2m h2 band2 vss vss sg13_lv_nmos w=1u l=0.13u
xh2p high2_b range vdd vdd sg13_lv_pmos w=1u l=0.13u
xh2q high2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ring bias
* The bias devices match a ring stage's, and the chain from xmu on runs at
* 16 times the current it once did, because their noise reaches all five
* stages at once.
xbn bias_n bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16      $ same as xn1
xbc bias_p bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16      $ matches xbn
xbp bias_p bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48    $ same as xp1

* ring
* Starving devices at 2x lmin for flicker. Inverters at lmin, because at 2x
* lmin the slow corner compressed the upper bands. The starving devices are
* twice the inverters' width, so they stay saturated at the high range's
* current.
xp1 top1 bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48     $ 3x xn1, 7 um fingers
xi1 ring1 out_buf top1 vdd sg13_lv_pmos w=168u l=0.13u ng=48  $ 3x xj1 for a centred threshold
xj1 ring1 out_buf bot1 vss sg13_lv_nmos w=56u l=0.13u ng=16    $ sets the stage load, 2.7 mw at 550 mhz
xn1 bot1 bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16       $ same as xbn
xp2 top2 bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48
xi2 ring2 ring1 top2 vdd sg13_lv_pmos w=168u l=0.13u ng=24
xj2 ring2 ring1 bot2 vss sg13_lv_nmos w=56u l=0.13u ng=8
xn2 bot2 bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16
xp3 top3 bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48
xi3 ring3 ring2 top3 vdd sg13_lv_pmos w=168u l=0.13u ng=24
xj3 ring3 ring2 bot3 vss sg13_lv_nmos w=56u l=0.13u ng=8
xn3 bot3 bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16
xp4 top4 bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48
xi4 ring4 ring3 top4 vdd sg13_lv_pmos w=168u l=0.13u ng=24
xj4 ring4 ring3 bot4 vss sg13_lv_nmos w=56u l=0.13u ng=8
xn4 bot4 bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16
xp5 top5 bias_p vdd vdd sg13_lv_pmos w=336u l=0.26u ng=48
xi5 out_buf ring4 top5 vdd sg13_lv_pmos w=168u l=0.13u ng=24
xj5 out_buf ring4 bot5 vss sg13_lv_nmos w=56u l=0.13u ng=8
xn5 bot5 bias_n vss vss sg13_lv_nmos w=112u l=0.26u ng=16

* divider tap and dummy loads
* Each stage output sees one inverter of the output buffer's first-stage size:
* the buffer itself on out_buf, the divider tap on ring3, a dummy elsewhere.
xdp out_div ring3 vdd vdd sg13_lv_pmos w=2u l=0.13u           $ drives about 10 ff
xdn out_div ring3 vss vss sg13_lv_nmos w=1.25u l=0.13u
xd1p dummy1 ring1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1n dummy1 ring1 vss vss sg13_lv_nmos w=1.25u l=0.13u
xd2p dummy2 ring2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n dummy2 ring2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xd4p dummy4 ring4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd4n dummy4 ring4 vss vss sg13_lv_nmos w=1.25u l=0.13u

* wire loads
cw_ring1 ring1 vss 49f
cw_ring2 ring2 vss 49f
cw_ring3 ring3 vss 49f
cw_ring4 ring4 vss 49f
cw_out_buf out_buf vss 59f
cw_out_div out_div vss 2f
cw_vctrl vctrl vss 2f
cw_band0 band0 vss 2f
cw_band1 band1 vss 2f
cw_band2 band2 vss 2f
cw_band0_b band0_b vss 1f
cw_band1_b band1_b vss 1f
cw_band2_b band2_b vss 1f
cw_preset preset vss 2f
cw_preset_b preset_b vss 1f
cw_iref iref vss 2f
cw_unit unit vss 2f
cw_unit_filt unit_filt vss 3f
cw_unit_low unit_low vss 1f
cw_sum sum vss 20f
cw_tune_n tune_n vss 1f
cw_tune_p tune_p vss 1f
cw_rn1 rn1 vss 1f
cw_rn2 rn2 vss 1f
cw_rn3 rn3 vss 1f
cw_rn4 rn4 vss 1f
cw_rp1 rp1 vss 1f
cw_rp2 rp2 vss 1f
cw_rp3 rp3 vss 1f
cw_rp4 rp4 vss 1f
cw_leg_base leg_base vss 4f
cw_leg0 leg0 vss 4f
cw_leg1 leg1 vss 4f
cw_leg2 leg2 vss 4f
cw_bias_n bias_n vss 90f
cw_bias_p bias_p vss 180f
cw_top1 top1 vss 61f
cw_top2 top2 vss 61f
cw_top3 top3 vss 61f
cw_top4 top4 vss 61f
cw_top5 top5 vss 61f
cw_bot1 bot1 vss 20f
cw_bot2 bot2 vss 20f
cw_bot3 bot3 vss 20f
cw_bot4 bot4 vss 20f
cw_bot5 bot5 vss 20f
cw_range range vss 2f
cw_range_b range_b vss 1f
cw_high0_b high0_b vss 1f
cw_high1_b high1_b vss 1f
cw_high2_b high2_b vss 1f
cw_h0 h0 vss 1f
cw_h1 h1 vss 1f
cw_h2 h2 vss 1f
cw_high_base high_base vss 4f
cw_high0 high0 vss 4f
cw_high1 high1 vss 4f
cw_high2 high2 vss 4f
cw_dummy1 dummy1 vss 1f
cw_dummy2 dummy2 vss 1f
cw_dummy4 dummy4 vss 1f

.ends vco
