* transmission-gate D latch with an output inverter, transparent while GATE is high
.subckt atsyn_case_dlatch D GATE Q VDD VSS
* gate inverter
XMP0 gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* input transmission gate
XMN1 x GATE D VSS sg13_lv_nmos w=0.42u l=0.13u
XMP1 x gb D VDD sg13_lv_pmos w=0.64u l=0.13u
* forward inverter
XMP2 xb x VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN2 xb x VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* feedback inverter and transmission gate
XMP3 xf xb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN3 xf xb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN4 x gb xf VSS sg13_lv_nmos w=0.42u l=0.13u
XMP4 x GATE xf VDD sg13_lv_pmos w=0.50u l=0.13u
* output inverter, Q = D while transparent
XMP5 Q xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 Q xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
