* XNOR2 at X1 in the 10-device static form, Y = not ((A or B) and not (A and B))
.subckt atsyn_case_xnor2 A B Y VDD VSS
* nand of A and B
XMP0 nand A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMP1 nand B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 nmid A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 nand B nmid VSS sg13_lv_nmos w=0.64u l=0.13u
* output, Y = not ((A or B) and nand)
XMP2 Y nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 pmid B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y A pmid VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 Y nand nlow VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 nlow A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 nlow B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
