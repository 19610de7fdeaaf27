* the NMOS names a model that atsyn does not draw
.subckt unknown_model A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_xx_nmos w=0.55u l=0.13u
.ends
