* the NMOS bulk is tied to VDD instead of VSS
.subckt wrong_bulk A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VDD sg13_lv_nmos w=0.55u l=0.13u
.ends
