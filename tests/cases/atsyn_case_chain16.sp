* sixteen inverters in a chain: every output crosses the channel beside its contact strap
.subckt atsyn_case_chain16 A Y VDD VSS
XMP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 n2 n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN1 n2 n1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP2 n3 n2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN2 n3 n2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP3 n4 n3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN3 n4 n3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP4 n5 n4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN4 n5 n4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP5 n6 n5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN5 n6 n5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP6 n7 n6 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN6 n7 n6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP7 n8 n7 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN7 n8 n7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP8 n9 n8 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN8 n9 n8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP9 n10 n9 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN9 n10 n9 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP10 n11 n10 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN10 n11 n10 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP11 n12 n11 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN11 n12 n11 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP12 n13 n12 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN12 n13 n12 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP13 n14 n13 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN13 n14 n13 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP14 n15 n14 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN14 n15 n14 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP15 Y n15 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN15 Y n15 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
