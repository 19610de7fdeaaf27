* SSTC2(P) master and SSTC1(N) slave flip-flop with input and output inverters, rising edge
.subckt atsyn_case_dfsstc D CLK Q QN VDD VSS
* input inverter
XMP0 db D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 db D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* SSTC2(P) master, transparent while CLK is low
XMP1 cp CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 m mb cp VDD sg13_lv_pmos w=0.50u l=0.13u
XMP3 mb m cp VDD sg13_lv_pmos w=0.50u l=0.13u
XMN1 m db VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN2 mb D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP4 cpn cp VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN3 cpn cp VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN4 m cpn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN5 mb cpn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* SSTC1(N) slave, which captures while CLK is high
XMP5 sq sqb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN6 sq sqb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP6 sqb sq VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN7 sqb sq VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN8 sqb m sn VSS sg13_lv_nmos w=0.42u l=0.13u
XMN9 sq mb sn VSS sg13_lv_nmos w=0.42u l=0.13u
XMN10 sn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* output inverters
XMP7 Q sqb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN11 Q sqb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 QN sq VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN12 QN sq VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
