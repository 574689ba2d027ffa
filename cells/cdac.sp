* Split capacitor DAC, one side

.subckt cdac TOP SAMPLE H8 H7 H6 H5 H4 H3 H2 H1 H0 L8 L7 L6 L5 L4 L3 L2 L1 L0 VREF VSS VDD

* sample inversion
XMPSAMPLE SAMPLEB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNSAMPLE SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* LSB top-plate reset
* LSBTOP is reset to VREF and moves by up to about 0.5 V either way in a conversion (0.51 V to 1.48 V
* in the DAC testbench), which stays below the lowest VDD. A pfet_01v8_lvt with its well on VDD passes
* 1.0 V at every corner and keeps its drain junction reverse-biased.
XMPRESET LSBTOP SAMPLEB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bridge, 32/15 units plus about 3.3 fF of LSBTOP parasitic
* The kit's MIM edge loss moves between capacitor corners, so a square bridge would not track the
* units. The 1.67 x 11.54 um rectangle holds the bridge-to-unit ratio within 0.07 % at every corner.
XCBRIDGE LSBTOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.67 l=11.54

* weight 8, H half, 16 units
* pull-up 4 um (gm/ID table, 24 uA/um at 1.0 V Vsg and slow_cold) settles this half in 7.7 ns at slow_cold
XMPPREH8 GH8 H8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMNPREH8 GH8 H8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPDRVH8 BH8 GH8 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNDRVH8 BH8 GH8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XCH8_1 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_2 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_3 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_4 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_5 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_6 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_7 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_8 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_9 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_10 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_11 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_12 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_13 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_14 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_15 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH8_16 BH8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 8, L half, 16 units
XMPPREL8 GL8 L8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMNPREL8 GL8 L8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPDRVL8 BL8 GL8 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNDRVL8 BL8 GL8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XCL8_1 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_2 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_3 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_4 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_5 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_6 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_7 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_8 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_9 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_10 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_11 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_12 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_13 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_14 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_15 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL8_16 BL8 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 7, H half, 8 units
* drivers halve with the half down to 8 units (weights 7 and 3) and are minimum below
XMPPREH7 GH7 H7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH7 GH7 H7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH7 BH7 GH7 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNDRVH7 BH7 GH7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XCH7_1 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_2 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_3 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_4 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_5 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_6 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_7 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH7_8 BH7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 7, L half, 8 units
XMPPREL7 GL7 L7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL7 GL7 L7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL7 BL7 GL7 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNDRVL7 BL7 GL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XCL7_1 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_2 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_3 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_4 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_5 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_6 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_7 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL7_8 BL7 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 6, H half, 4 units
XMPPREH6 GH6 H6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH6 GH6 H6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH6 BH6 GH6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH6 BH6 GH6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH6_1 BH6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH6_2 BH6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH6_3 BH6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH6_4 BH6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 6, L half, 4 units
XMPPREL6 GL6 L6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL6 GL6 L6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL6 BL6 GL6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL6 BL6 GL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL6_1 BL6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL6_2 BL6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL6_3 BL6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL6_4 BL6 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 5, H half, 2 units
XMPPREH5 GH5 H5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH5 GH5 H5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH5 BH5 GH5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH5 BH5 GH5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH5_1 BH5 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH5_2 BH5 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 5, L half, 2 units
XMPPREL5 GL5 L5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL5 GL5 L5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL5 BL5 GL5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL5 BL5 GL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL5_1 BL5 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL5_2 BL5 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 4, H half, 1 unit
XMPPREH4 GH4 H4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH4 GH4 H4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH4 BH4 GH4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH4 BH4 GH4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH4_1 BH4 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 4, L half, 1 unit
XMPPREL4 GL4 L4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL4 GL4 L4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL4 BL4 GL4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL4 BL4 GL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL4_1 BL4 TOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 3, H half, 8 units
XMPPREH3 GH3 H3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH3 GH3 H3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH3 BH3 GH3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNDRVH3 BH3 GH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XCH3_1 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_2 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_3 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_4 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_5 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_6 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_7 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH3_8 BH3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 3, L half, 8 units
XMPPREL3 GL3 L3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL3 GL3 L3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL3 BL3 GL3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNDRVL3 BL3 GL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XCL3_1 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_2 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_3 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_4 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_5 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_6 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_7 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL3_8 BL3 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 2, H half, 4 units
XMPPREH2 GH2 H2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH2 GH2 H2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH2 BH2 GH2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH2 BH2 GH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH2_1 BH2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH2_2 BH2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH2_3 BH2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH2_4 BH2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 2, L half, 4 units
XMPPREL2 GL2 L2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL2 GL2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL2 BL2 GL2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL2 BL2 GL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL2_1 BL2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL2_2 BL2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL2_3 BL2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL2_4 BL2 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 1, H half, 2 units
XMPPREH1 GH1 H1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH1 GH1 H1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH1 BH1 GH1 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH1 BH1 GH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH1_1 BH1 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCH1_2 BH1 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 1, L half, 2 units
XMPPREL1 GL1 L1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL1 GL1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL1 BL1 GL1 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL1 BL1 GL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL1_1 BL1 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL1_2 BL1 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 0, H half, 1 unit
XMPPREH0 GH0 H0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREH0 GH0 H0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVH0 BH0 GH0 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVH0 BH0 GH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCH0_1 BH0 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* weight 0, L half, 1 unit
XMPPREL0 GL0 L0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNPREL0 GL0 L0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDRVL0 BL0 GL0 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNDRVL0 BL0 GL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCL0_1 BL0 LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummy on the LSB side
XCDUMMY_1 VSS LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDUMMY_2 VSS LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire estimates
CWTOP TOP VSS 5f
CWLSBTOP LSBTOP VSS 3f
CWBH8 BH8 VSS 2f
CWBL8 BL8 VSS 2f
CWBH7 BH7 VSS 1f
CWBL7 BL7 VSS 1f

.ends cdac
