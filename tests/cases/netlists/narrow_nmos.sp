* an inverter whose 0.2 um NMOS is narrower than a diffusion contact with its enclosure
.subckt narrow_nmos A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
