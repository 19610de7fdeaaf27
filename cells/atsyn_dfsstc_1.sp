* atsyn_dfsstc_1 LVS schematic, rising-edge D flip-flop with Q and QN, SSTC2(P) master and SSTC1(N) slave

.subckt atsyn_dfsstc_1 D CLK Q QN VDD VSS

* input inverter
XMN0 db D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP0 db D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* SSTC2(P) master, transparent while CLK is low
XMP1 cp CLK VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XMP2 m mb cp VDD sg13_lv_pmos w=0.60u l=0.13u
XMP3 mb m cp VDD sg13_lv_pmos w=0.60u l=0.13u
XMN1 m db VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XMN2 mb D VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XMN3 cpn cp VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP4 cpn cp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMN4 m cpn VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMN5 mb cpn VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* keepers: the released master output stays driven while the other one falls
XMN13 mb m VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN14 m mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* SSTC1(N) slave, written from m and mb while CLK is high
XMN6 sq sqb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 sq sqb VDD VDD sg13_lv_pmos w=0.35u l=0.13u
XMN7 sqb sq VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP6 sqb sq VDD VDD sg13_lv_pmos w=0.35u l=0.13u
XMN8 sqb m sn VSS sg13_lv_nmos w=0.96u l=0.13u
XMN9 sq mb sn VSS sg13_lv_nmos w=0.96u l=0.13u
XMN10 sn CLK VSS VSS sg13_lv_nmos w=1.92u l=0.13u

* output inverters
XMN11 Q sqb VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XMP7 Q sqb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMN12 QN sq VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XMP8 QN sq VDD VDD sg13_lv_pmos w=0.60u l=0.13u

.ends atsyn_dfsstc_1
