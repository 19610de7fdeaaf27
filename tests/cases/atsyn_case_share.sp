* nand2 whose P devices, 0.64 um and 1.0 um wide, share one contacted diffusion
.subckt atsyn_case_share A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN0 Y A mid VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 mid B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
