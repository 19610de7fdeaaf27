* inverter whose devices are wider than their bands, so each folds into two equal fingers
.subckt atsyn_case_fold A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=2.2u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=1.4u l=0.13u
.ends
