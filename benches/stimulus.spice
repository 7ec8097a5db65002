* clock path, two inverters behind a source with real edges
.subckt clock_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends clock_driver

* logic level, one inverter, the source holds the complement
.subckt level_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends level_driver

* logic level, one inverter of half the width
.subckt small_level_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends small_level_driver
