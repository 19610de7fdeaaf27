* an inverter whose PMOS has a 130 nm gate and NMOS a 140 nm gate, one column for both
.subckt split_length A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.14u
.ends
