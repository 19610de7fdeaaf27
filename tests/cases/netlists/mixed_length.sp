* a two-input NAND whose A devices have 130 nm gates and B devices 140 nm, sharing diffusion between them
.subckt mixed_length A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.14u
XMN0 Y A mid VSS sg13_lv_nmos w=0.7u l=0.13u
XMN1 mid B VSS VSS sg13_lv_nmos w=0.7u l=0.14u
.ends
