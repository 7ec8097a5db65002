.subckt pfd vdd vss ref div up upb dn dnb

xref vdd vss ref rst set_b_ref up upb pfd_half
xdiv vdd vss div rst set_b_div dn dnb pfd_half

* common reset
* One reset, formed from both output drives, clears both sides through the
* same device. The lagging output is then fully high when the clear starts,
* and the two outputs end together whichever side came last. The loop
* through both drivers, not the rc, sets the output width.
xr1p rst_mid set_b_ref vdd vdd sg13_lv_pmos w=4u l=0.13u  $ series pair, wide for a fast rise
xr2p rst_drive set_b_div rst_mid vdd sg13_lv_pmos w=4u l=0.13u
xr1n rst_drive set_b_ref vss vss sg13_lv_nmos w=1u l=0.13u
xr2n rst_drive set_b_div vss vss sg13_lv_nmos w=1u l=0.13u
xrr rst_drive rst vss rppd w=1u l=2u                   $ about 0.5 kohm, only filters the edge
xcr rst vss cap_cmim w=1.14u l=1.14u                   $ minimum cmim


.ends pfd

* one side of the detector: a is precharged while the input is low, b is
* discharged by the input edge while a is high, and the common reset rst
* pulls a low once both sides are set.
*
* skip guard: an edge that finds its side still set (phase near 2 pi) keeps
* fy high, which holds a second precharge path of a open until in_late, so
* the side sets again once the clear releases. the edge that sets its side
* discharges fy and closes that path, so it can never set the side twice.
.subckt pfd_half vdd vss in rst set_b out outb

* delayed input, end of the guard window
xd1p late1 in vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ minimum, only drives the rc
xd1n late1 in vss vss sg13_lv_nmos w=0.3u l=0.13u
xrd late1 late2 vss rppd w=1u l=144u                  $ window of about 1.4 ns, open past the release of the reset at slow
xcd late2 vss cap_cmim w=2u l=2u
xd2p late3 late2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ minimum inverters square the rc edge
xd2n late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3p late4 late3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd3n late4 late3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4p in_late late4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd4n in_late late4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* set delayed for the sampler's hold time
xs1p set_d1 set vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, delay only
xs1n set_d1 set vss vss sg13_lv_nmos w=0.15u l=0.13u
xs2p set_d set_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs2n set_d set_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* set_d sampled at the input edge, first two stages of a tspc flop
xf1 fn1 set_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ x = not set_d while the input is low
xf2 fx in fn1 vdd sg13_lv_pmos w=0.5u l=0.13u
xf3 fx set_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xf4 fy in vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ precharged while the input is low
xf5 fy fx fn2 vss sg13_lv_nmos w=0.6u l=0.13u         $ two-high stack, sized for a fast evaluate
xf6 fn2 in vss vss sg13_lv_nmos w=0.6u l=0.13u

* pendb is static, because a third tspc stage floats while the input is low and
* the loop's operating point then failed at the fast corner
xf7 pendb fy vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xf8 pendb fy vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharge of a
xm1 pre in vdd vdd sg13_lv_pmos w=1u l=0.13u          $ precharge while the input is low
xmx guard in_late vdd vdd sg13_lv_pmos w=2u l=0.13u   $ guard path, two in series, twice xm1
xmg pre pendb guard vdd sg13_lv_pmos w=2u l=0.13u     $ open only for an edge that found its side set
xm2 a set_fast pre vdd sg13_lv_pmos w=1u l=0.13u      $ off while set, so it never fights the clear

* clear
xm10 a rst vss vss sg13_lv_nmos w=1u l=0.13u          $ discharges a well inside the reset width

* keeper on a
xka1p a_keep a vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum sense inverter
xka1n a_keep a vss vss sg13_lv_nmos w=0.15u l=0.13u
xka2p a a_keep vdd vdd sg13_lv_pmos w=0.15u l=1u      $ weak, long, loses to precharge and clear
xka2n a a_keep vss vss sg13_lv_nmos w=0.15u l=1u

* evaluate b
xm4 b a vdd vdd sg13_lv_pmos w=1.5u l=0.13u           $ restores b as soon as a is cleared, in the reset loop
xm5 b a eval vss sg13_lv_nmos w=1u l=0.13u            $ two-high stack, sized for a fast set
xm6 eval in vss vss sg13_lv_nmos w=1u l=0.13u

* keeper on b
xkbp b set vdd vdd sg13_lv_pmos w=0.15u l=1u          $ weak, holds b through a 20 ns wait at 125 c
xkbn b set vss vss sg13_lv_nmos w=0.15u l=1u

* fast copy of set for the precharge path
xsfp set_fast b vdd vdd sg13_lv_pmos w=1u l=0.13u     $ drives xm2 alone, kept light on b
xsfn set_fast b vss vss sg13_lv_nmos w=0.5u l=0.13u

* output drivers
* outb goes through a transmission gate with the delay of the last inverter,
* so out and outb cross together.
xi1p set b vdd vdd sg13_lv_pmos w=1u l=0.13u          $ small, b is dynamic
xi1n set b vss vss sg13_lv_nmos w=1u l=0.13u          $ as wide as xi1p, the fall of set is in the reset loop
xi2p set_b set vdd vdd sg13_lv_pmos w=3u l=0.13u      $ strong pull-up, the rise of set_b ends the pulse
xi2n set_b set vss vss sg13_lv_nmos w=1u l=0.13u
xi3p out set_b vdd vdd sg13_lv_pmos w=3u l=0.13u      $ drives the pump gates and wire
xi3n out set_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xtgn set_b vdd outb vss sg13_lv_nmos w=0.6u l=0.13u   $ sized for zero skew of outb against out at tt
xtgp set_b vss outb vdd sg13_lv_pmos w=1.2u l=0.13u


.ends pfd_half
