* nand2 whose two input pins each hold one gate contact, side by side on track 4
.subckt atsyn_case_pins2 A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A mid VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 mid B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
