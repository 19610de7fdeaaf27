* atsyn_xor2_1 LVS schematic, Y = A xor B at X1 drive

.subckt atsyn_xor2_1 A B Y VDD VSS

* nor of A and B
XMN0 nor A VSS VSS sg13_lv_nmos w=0.47u l=0.13u
XMN1 nor B VSS VSS sg13_lv_nmos w=0.47u l=0.13u
XMP0 pmid A VDD VDD sg13_lv_pmos w=0.86u l=0.13u
XMP1 nor B pmid VDD sg13_lv_pmos w=0.86u l=0.13u

* output, Y = not (nor or A and B)
XMN2 Y nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y B nmid VSS sg13_lv_nmos w=0.70u l=0.13u
XMN4 nmid A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XMP2 pup A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 pup B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y nor pup VDD sg13_lv_pmos w=1.105u l=0.13u

.ends atsyn_xor2_1
