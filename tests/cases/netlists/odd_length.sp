* an inverter with 135 nm gates, an odd number of 5 nm grid steps
.subckt odd_length A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.135u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.135u
.ends
