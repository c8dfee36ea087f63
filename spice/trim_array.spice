.subckt trim_array BL BLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRST VDD VSS

* SIGN INVERTER
XPS SIGNB TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS SIGNB TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 0 GATE
XPT0a NT0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT0b NT0 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT0a NT0 TRIM0 XT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT0b XT0 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT0c GT0 NT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT0c GT0 NT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 0 UNITS
XCT0_0_0 BL T0_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; five minimum units in series make Cu near 1.86 fF, a step under 3 mV on the lean bitline
XCT0_0_1 T0_0_1 T0_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT0_0_2 T0_0_2 T0_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT0_0_3 T0_0_3 T0_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT0_0_4 T0_0_4 BT0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWT0 BT0 GT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5 um a unit, settles well under 100 ps
XRT0 BT0 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; resets a floating plate every precharge, so a unit that is off keeps no charge from earlier cycles

* BL BANK BIT 1 GATE
XPT1a NT1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1b NT1 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1a NT1 TRIM1 XT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1b XT1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1c GT1 NT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1c GT1 NT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 1 UNITS
XCT1_0_0 BL T1_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_0_1 T1_0_1 T1_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_0_2 T1_0_2 T1_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_0_3 T1_0_3 T1_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_0_4 T1_0_4 BT1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_1_0 BL T1_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_1_1 T1_1_1 T1_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_1_2 T1_1_2 T1_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_1_3 T1_1_3 T1_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_1_4 T1_1_4 BT1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWT1 BT1 GT1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 um a unit, settles well under 100 ps
XRT1 BT1 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 2 GATE
XPT2a NT2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2b NT2 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2a NT2 TRIM2 XT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2b XT2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2c GT2 NT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2c GT2 NT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 2 UNITS
XCT2_0_0 BL T2_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_0_1 T2_0_1 T2_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_0_2 T2_0_2 T2_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_0_3 T2_0_3 T2_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_0_4 T2_0_4 BT2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_1_0 BL T2_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_1_1 T2_1_1 T2_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_1_2 T2_1_2 T2_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_1_3 T2_1_3 T2_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_1_4 T2_1_4 BT2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2_0 BL T2_2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2_1 T2_2_1 T2_2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2_2 T2_2_2 T2_2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2_3 T2_2_3 T2_2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2_4 T2_2_4 BT2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3_0 BL T2_3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3_1 T2_3_1 T2_3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3_2 T2_3_2 T2_3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3_3 T2_3_3 T2_3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3_4 T2_3_4 BT2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWT2 BT2 GT2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 um a unit, settles well under 100 ps
XRT2 BT2 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 3 GATE
XPT3a NT3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3b NT3 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3a NT3 TRIM3 XT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3b XT3 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3c GT3 NT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3c GT3 NT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL BANK BIT 3 UNITS
XCT3_0_0 BL T3_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_0_1 T3_0_1 T3_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_0_2 T3_0_2 T3_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_0_3 T3_0_3 T3_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_0_4 T3_0_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_1_0 BL T3_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_1_1 T3_1_1 T3_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_1_2 T3_1_2 T3_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_1_3 T3_1_3 T3_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_1_4 T3_1_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2_0 BL T3_2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2_1 T3_2_1 T3_2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2_2 T3_2_2 T3_2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2_3 T3_2_3 T3_2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2_4 T3_2_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3_0 BL T3_3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3_1 T3_3_1 T3_3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3_2 T3_3_2 T3_3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3_3 T3_3_3 T3_3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3_4 T3_3_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4_0 BL T3_4_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4_1 T3_4_1 T3_4_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4_2 T3_4_2 T3_4_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4_3 T3_4_3 T3_4_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4_4 T3_4_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5_0 BL T3_5_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5_1 T3_5_1 T3_5_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5_2 T3_5_2 T3_5_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5_3 T3_5_3 T3_5_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5_4 T3_5_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6_0 BL T3_6_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6_1 T3_6_1 T3_6_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6_2 T3_6_2 T3_6_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6_3 T3_6_3 T3_6_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6_4 T3_6_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7_0 BL T3_7_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7_1 T3_7_1 T3_7_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7_2 T3_7_2 T3_7_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7_3 T3_7_3 T3_7_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7_4 T3_7_4 BT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWT3 BT3 GT3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 um a unit, settles well under 100 ps
XRT3 BT3 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 0 GATE
XPC0a NC0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC0b NC0 SIGNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC0a NC0 TRIM0 XC0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC0b XC0 SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC0c GC0 NC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC0c GC0 NC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 0 UNITS
XCC0_0_0 BLB C0_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC0_0_1 C0_0_1 C0_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC0_0_2 C0_0_2 C0_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC0_0_3 C0_0_3 C0_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC0_0_4 C0_0_4 BC0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWC0 BC0 GC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5 um a unit, settles well under 100 ps
XRC0 BC0 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 1 GATE
XPC1a NC1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC1b NC1 SIGNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1a NC1 TRIM1 XC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1b XC1 SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC1c GC1 NC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1c GC1 NC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 1 UNITS
XCC1_0_0 BLB C1_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_0_1 C1_0_1 C1_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_0_2 C1_0_2 C1_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_0_3 C1_0_3 C1_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_0_4 C1_0_4 BC1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_1_0 BLB C1_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_1_1 C1_1_1 C1_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_1_2 C1_1_2 C1_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_1_3 C1_1_3 C1_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC1_1_4 C1_1_4 BC1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWC1 BC1 GC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 um a unit, settles well under 100 ps
XRC1 BC1 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 2 GATE
XPC2a NC2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2b NC2 SIGNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2a NC2 TRIM2 XC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2b XC2 SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2c GC2 NC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2c GC2 NC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 2 UNITS
XCC2_0_0 BLB C2_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_0_1 C2_0_1 C2_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_0_2 C2_0_2 C2_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_0_3 C2_0_3 C2_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_0_4 C2_0_4 BC2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_1_0 BLB C2_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_1_1 C2_1_1 C2_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_1_2 C2_1_2 C2_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_1_3 C2_1_3 C2_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_1_4 C2_1_4 BC2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_2_0 BLB C2_2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_2_1 C2_2_1 C2_2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_2_2 C2_2_2 C2_2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_2_3 C2_2_3 C2_2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_2_4 C2_2_4 BC2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_3_0 BLB C2_3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_3_1 C2_3_1 C2_3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_3_2 C2_3_2 C2_3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_3_3 C2_3_3 C2_3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC2_3_4 C2_3_4 BC2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWC2 BC2 GC2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 um a unit, settles well under 100 ps
XRC2 BC2 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 3 GATE
XPC3a NC3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3b NC3 SIGNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC3a NC3 TRIM3 XC3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC3b XC3 SIGNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3c GC3 NC3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC3c GC3 NC3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BLB BANK BIT 3 UNITS
XCC3_0_0 BLB C3_0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_0_1 C3_0_1 C3_0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_0_2 C3_0_2 C3_0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_0_3 C3_0_3 C3_0_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_0_4 C3_0_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_1_0 BLB C3_1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_1_1 C3_1_1 C3_1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_1_2 C3_1_2 C3_1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_1_3 C3_1_3 C3_1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_1_4 C3_1_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_2_0 BLB C3_2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_2_1 C3_2_1 C3_2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_2_2 C3_2_2 C3_2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_2_3 C3_2_3 C3_2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_2_4 C3_2_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_3_0 BLB C3_3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_3_1 C3_3_1 C3_3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_3_2 C3_3_2 C3_3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_3_3 C3_3_3 C3_3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_3_4 C3_3_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_4_0 BLB C3_4_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_4_1 C3_4_1 C3_4_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_4_2 C3_4_2 C3_4_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_4_3 C3_4_3 C3_4_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_4_4 C3_4_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_5_0 BLB C3_5_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_5_1 C3_5_1 C3_5_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_5_2 C3_5_2 C3_5_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_5_3 C3_5_3 C3_5_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_5_4 C3_5_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_6_0 BLB C3_6_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_6_1 C3_6_1 C3_6_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_6_2 C3_6_2 C3_6_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_6_3 C3_6_3 C3_6_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_6_4 C3_6_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_7_0 BLB C3_7_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_7_1 C3_7_1 C3_7_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_7_2 C3_7_2 C3_7_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_7_3 C3_7_3 C3_7_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCC3_7_4 C3_7_4 BC3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWC3 BC3 GC3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 um a unit, settles well under 100 ps
XRC3 BC3 PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_array
