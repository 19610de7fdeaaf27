* an inverter whose 2.5 um PMOS is wider than the P band and must fold
.subckt wide_pmos A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
