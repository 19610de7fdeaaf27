* the ground net is internal: VSS is not a port
.subckt no_vss A Y VDD
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
