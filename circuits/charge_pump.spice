.subckt charge_pump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 preset iref

* control inverters
xipp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives eight gates
xipn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0p icp0b icp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ static, minimum
xi0n icp0b icp0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p icp1b icp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n icp1b icp1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p icp2b icp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi2n icp2b icp2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* units: a 5 ua source or sink is one mirror device behind its own switch,
* so every leg and both reference diodes carry the same switch drop

* reference diode at iref
xsd psd vss vdd vdd sg13_lv_pmos w=2u l=0.13u           $ always on, same drop as a leg switch
xpd iref iref psd vdd sg13_lv_pmos w=4u l=2u            $ unit source, 2 um for output resistance

* up source, 4 fixed units and 1, 2, 4 switched
xsu4 psu4 vss vdd vdd sg13_lv_pmos w=2u l=0.13u m=4     $ always on
xpu4 sp iref psu4 vdd sg13_lv_pmos w=4u l=2u m=4        $ unit source
xsu0 psu0 icp0b vdd vdd sg13_lv_pmos w=2u l=0.13u       $ unit switch
xpu0 sp iref psu0 vdd sg13_lv_pmos w=4u l=2u            $ unit source
xsu1 psu1 icp1b vdd vdd sg13_lv_pmos w=2u l=0.13u m=2   $ unit switch
xpu1 sp iref psu1 vdd sg13_lv_pmos w=4u l=2u m=2        $ unit source
xsu2 psu2 icp2b vdd vdd sg13_lv_pmos w=2u l=0.13u m=4   $ unit switch
xpu2 sp iref psu2 vdd sg13_lv_pmos w=4u l=2u m=4        $ unit source

* sink reference, one unit from the source mirror
xsnb psnb vss vdd vdd sg13_lv_pmos w=2u l=0.13u         $ always on
xpnb nd iref psnb vdd sg13_lv_pmos w=4u l=2u            $ unit source
xnd nd nd nsd vss sg13_lv_nmos w=4.06u l=6u             $ unit sink, 1.5 % wide for the lower drain voltage of the diode
xsnd nsd vdd vss vss sg13_lv_nmos w=1u l=0.13u          $ always on, same drop as a leg switch

* down sink, 4 fixed units and 1, 2, 4 switched
xnd4 sn nd nsd4 vss sg13_lv_nmos w=4u l=6u m=4          $ unit sink
xsd4 nsd4 vdd vss vss sg13_lv_nmos w=1u l=0.13u m=4     $ always on
xnd0 sn nd nsd0 vss sg13_lv_nmos w=4u l=6u              $ unit sink
xsd0 nsd0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u        $ unit switch
xnd1 sn nd nsd1 vss sg13_lv_nmos w=4u l=6u m=2          $ unit sink
xsd1 nsd1 icp1 vss vss sg13_lv_nmos w=1u l=0.13u m=2    $ unit switch
xnd2 sn nd nsd2 vss sg13_lv_nmos w=4u l=6u m=4          $ unit sink
xsd2 nsd2 icp2 vss vss sg13_lv_nmos w=1u l=0.13u m=4    $ unit switch

* switch drivers
* One gate from the detector output to each switch gate. The vctrl and dump
* switches of a side are driven from up and upb (dn and dnb), which cross
* together, so the pair changes over at one instant and a short pulse passes
* in full. preset sits on the static input, at the rail end of each stack.
xgu gu up presetb vdd vss charge_pump_nand2 wp=2u wn=2u       $ pull-down matches the pull-up of xgd
xgd gd upb preset vdd vss charge_pump_nor2 wp=4u wn=1u        $ stack twice as wide for the pmos
xgo go dnb preset vdd vss charge_pump_nor2 wp=4u wn=1u        $ matches xgd
xgdd gdd dn presetb vdd vss charge_pump_nand2 wp=2u wn=2u     $ matches xgu

* steering
xuo sp gu vctrl vdd sg13_lv_pmos w=6u l=0.13u           $ 2x the nmos switch for equal strength
xud sp gd dump vdd sg13_lv_pmos w=6u l=0.13u            $ matches xuo
xdo sn go vctrl vss sg13_lv_nmos w=3u l=0.13u           $ keeps the sink in saturation at vctrl = 0.3 v
xdd sn gdd dump vss sg13_lv_nmos w=3u l=0.13u           $ matches xdo

* preset gate
xpgn dump preset vctrl vss sg13_lv_nmos w=20u l=0.13u ng=4   $ under 1.2 kohm at mid-rail, ss and -40 c
xpgp dump presetb vctrl vdd sg13_lv_pmos w=40u l=0.13u ng=8

* half-supply divider
xrm1 vdd mid vss rppd w=1u l=389u                       $ 100 kohm a side, 6 ua
xrm2 mid vss vss rppd w=1u l=389u                       $ matches xrm1

* buffer input and feedback select
* Under preset the buffer follows mid and senses vctrl across the preset
* gate, so the gate's drop under the c1 current is inside the loop.
xmvn vctrl presetb bin vss sg13_lv_nmos w=0.5u l=0.13u  $ only gate current
xmvp vctrl preset bin vdd sg13_lv_pmos w=1u l=0.13u
xmmn mid preset bin vss sg13_lv_nmos w=0.5u l=0.13u
xmmp mid presetb bin vdd sg13_lv_pmos w=1u l=0.13u
xfdn dump presetb bfb vss sg13_lv_nmos w=0.5u l=0.13u
xfdp dump preset bfb vdd sg13_lv_pmos w=1u l=0.13u
xfvn vctrl preset bfb vss sg13_lv_nmos w=0.5u l=0.13u
xfvp vctrl presetb bfb vdd sg13_lv_pmos w=1u l=0.13u

* dump buffer
* The buffer's tail, sinks and cascode reference take their gate from a sink
* reference of their own, so the buffer's swings during a long pulse stay off
* nd, the gate of every pump sink.
xsbn psbn vss vdd vdd sg13_lv_pmos w=2u l=0.13u         $ always on, same drop as a leg switch
xpbn nb iref psbn vdd sg13_lv_pmos w=4u l=2u            $ unit source
xnb nb nb nsbn vss sg13_lv_nmos w=4.06u l=6u            $ as xnd, the buffer's own sink diode
xsnbn nsbn vdd vss vss sg13_lv_nmos w=1u l=0.13u        $ always on, same drop as a leg switch
xbuf bin bfb dump iref nb vdd vss charge_pump_buffer
xcd1 dump vss cap_cmim w=60u l=60u                      $ 11 pf with xcd2, slows the dump node's rise until the buffer answers
xcd2 dump vss cap_cmim w=60u l=60u                      $ two halves, each under the kit's largest mim


.ends charge_pump

* folded buffer: both input pairs fold into cascoded branches summed at x,
* nmos common source out
.subckt charge_pump_buffer inp inn out pbias nbias vdd vss

* nmos pair, drains on the pmos branch sources
xtn tn nbias tnw vss sg13_lv_nmos w=16u l=6u ng=4       $ four sink units, 20 ua
xtnw tnw vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=4     $ same drop as the sink units
xn1 a1 inn tn vss sg13_lv_nmos w=4u l=0.5u              $ weak inversion for gm
xn2 a2 inp tn vss sg13_lv_nmos w=4u l=0.5u              $ matches xn1

* pmos pair, drains on the nmos branch sources
xtpw tpw vss vdd vdd sg13_lv_pmos w=2u l=0.13u m=4      $ same drop as the source units
xtp tp pbias tpw vdd sg13_lv_pmos w=4u l=2u m=4         $ four source units, 20 ua
xp1 b1 inn tp vdd sg13_lv_pmos w=8u l=0.5u              $ weak inversion for gm
xp2 b2 inp tp vdd sg13_lv_pmos w=8u l=0.5u              $ matches xp1

* folded branches
* The pmos mirror takes its gate from c1 rather than the nmos sinks, because
* a pmos vsg leaves the cascodes their drop at every corner while an nmos vgs
* falls to 0.2 v at ff and 125 c.
xf1 a1 c1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4          $ 8 to 32 ua over the window and corners, long for matching
xf2 a2 c1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4          $ matches xf1
xc1 c1 cp a1 vdd sg13_lv_pmos w=8u l=0.5u               $ wide for a low vdsat
xc2 x cp a2 vdd sg13_lv_pmos w=8u l=0.5u                $ matches xc1
xc3 c1 cn b1 vss sg13_lv_nmos w=4u l=0.5u               $ wide for a low vdsat
xc4 x cn b2 vss sg13_lv_nmos w=4u l=0.5u                $ matches xc3
xs1 b1 nbias vss vss sg13_lv_nmos w=16u l=6u ng=4       $ four sink units, 20 ua, over the pmos pair's half tail
xs2 b2 nbias vss vss sg13_lv_nmos w=16u l=6u ng=4       $ matches xs1

* cascode gates, each one unit through a diode and an rppd, so the branch
* sources sit about 5 ua times the rppd from their rail and follow it with iref
xgn cp nbias vss vss sg13_lv_nmos w=4u l=6u             $ one sink unit, 5 ua
xdp cp cp rp vdd sg13_lv_pmos w=2u l=0.5u               $ a quarter of xc1 for its current density
xrp vdd rp vss rppd w=1u l=200u                         $ 52 kohm, a1 and a2 about 0.26 v below vdd
xgp cn pbias vdd vdd sg13_lv_pmos w=4u l=2u             $ one source unit, 5 ua
xdn cn cn rn vss sg13_lv_nmos w=2u l=0.5u               $ half of xc3 for its current density
xrn rn vss vss rppd w=1u l=230u                         $ 60 kohm, b1 and b2 about 0.3 v above vss

* level shift from x to the output gate
* x sits one pmos vsg below vdd, inside the range of the folded branches,
* while the output gate sits one nmos vgs above vss. The stack xbp, xrb, xbn
* sets a current whose drop across xlr is exactly that difference, and xlc
* carries the signal past xlr.
xbp bp bp vdd vdd sg13_lv_pmos w=2.5u l=2u              $ sets x one vsg below vdd
xrb bp bn vss rppd w=1u l=154u                          $ 40 kohm, 4 to 10 ua over the corners
xbn bn bn vss vss sg13_lv_nmos w=18u l=2u ng=2          $ 2 um for output resistance, xlk's drain sits at the output gate
xls x bp vdd vdd sg13_lv_pmos w=2.65u l=2u              $ 6 % over xbp, which centres the offset over the corners
xlr x g vss rppd w=1u l=154u                            $ matches xrb
xlk g bn vss vss sg13_lv_nmos w=18u l=2u ng=2           $ matches xbn
xlc x g cap_cmim w=36u l=36u                            $ 1.9 pf, ten times the gate of xn

* output stage
* The dump node takes a step of up to 58 ua at every one-sided pulse, and its
* error is about that step over the output's transconductance, so the sink is
* a wide nmos near weak inversion against a fixed source. xcb returns the
* output to the low-impedance source of xc4, which lowers the output
* impedance well below 1/gm of xn while the outer loop catches up.
xn out g vss vss sg13_lv_nmos w=72u l=0.25u ng=8        $ near weak inversion at 200 ua for gm
xps out pbias vdd vdd sg13_lv_pmos w=160u l=2u ng=16    $ 40 source units, 200 ua, over code 7 at every corner
xrz out z vss rppd w=1u l=30u                           $ 7.8 kohm, zero under the output pole
xcc z x cap_cmim w=20u l=20u                            $ 0.6 pf miller, sets the outer loop with xcb
xcb out b2 cap_cmim w=36u l=36u                         $ 1.9 pf to the cascode source

.ends charge_pump_buffer

.subckt charge_pump_nand2 y a b vdd vss wp=1u wn=1u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u
xn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends charge_pump_nand2

.subckt charge_pump_nor2 y a b vdd vss wp=1u wn=1u
xp1 y a mid vdd sg13_lv_pmos w={wp} l=0.13u
xp2 mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends charge_pump_nor2
