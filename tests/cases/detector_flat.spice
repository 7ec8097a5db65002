* The cells of bench pfd_gain
.SUBCKT PFD VDD VSS REF DIV UP UPB DN DNB
XXREF_XM2 XREF_A XREF_SET_FAST XREF_PRE VDD sg13_lv_pmos w=1u l=0.13u
XXREF_XM10 XREF_A RST VSS VSS sg13_lv_nmos w=1u l=0.13u
XXREF_XM5 XREF_B XREF_A XREF_EVAL VSS sg13_lv_nmos w=1u l=0.13u
XXREF_XI3P UP XREF_SET_B VDD VDD sg13_lv_pmos w=3u l=0.13u
XXDIV_XM2 XDIV_A XDIV_SET_FAST XDIV_PRE VDD sg13_lv_pmos w=1u l=0.13u
XXDIV_XM10 XDIV_A RST VSS VSS sg13_lv_nmos w=1u l=0.13u
XXDIV_XM5 XDIV_B XDIV_A XDIV_EVAL VSS sg13_lv_nmos w=1u l=0.13u
XXDIV_XI3P DN XDIV_SET_B VDD VDD sg13_lv_pmos w=3u l=0.13u
XXR1N RST SET_B_REF VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 XREF_A VSS 1.21f
C1 XDIV_B VSS 0.98f
.ENDS
* charge_pump
.subckt charge_pump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 preset iref
xmup vctrl upb vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends charge_pump
