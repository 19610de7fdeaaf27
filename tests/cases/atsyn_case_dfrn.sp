* static master-slave D flip-flop with an active-low reset, rising edge, Q = 0 while RN is low
.subckt atsyn_case_dfrn D CLK RN Q VDD VSS
* clock inverter
XMP0 cb CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 cb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* master: input gate open while CLK is low, m2 = not (m1 and RN)
XMN1 m1 cb D VSS sg13_lv_nmos w=0.42u l=0.13u
XMP1 m1 CLK D VDD sg13_lv_pmos w=0.50u l=0.13u
XMP2 m2 m1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMP3 m2 RN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN2 m2 m1 mn VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 mn RN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP4 mf m2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN4 mf m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN5 m1 CLK mf VSS sg13_lv_nmos w=0.42u l=0.13u
XMP5 m1 cb mf VDD sg13_lv_pmos w=0.50u l=0.13u
* slave: input gate open while CLK is high, sf = not (s2 and RN)
XMN6 s1 CLK m2 VSS sg13_lv_nmos w=0.42u l=0.13u
XMP6 s1 cb m2 VDD sg13_lv_pmos w=0.50u l=0.13u
XMP7 s2 s1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN7 s2 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP8 sf s2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMP9 sf RN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN8 sf s2 sn VSS sg13_lv_nmos w=0.50u l=0.13u
XMN9 sn RN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN10 s1 cb sf VSS sg13_lv_nmos w=0.42u l=0.13u
XMP10 s1 CLK sf VDD sg13_lv_pmos w=0.50u l=0.13u
* output inverter
XMP11 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN11 Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
