* the NMOS is 470.5 nm wide, not a whole number of nanometres
.subckt fraction_width A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.4705u l=0.13u
.ends
