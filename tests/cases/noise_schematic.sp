* comparator schematic, in the noise bench's run deck
.subckt preamp INP INN OUTP OUTN EN ENB IBIAS VDDP VSS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT1 TAILD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS TAIL EN TAILD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMD1 OUTP OUTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMD2 OUTN OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMXP OUTP OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMEN OUTP ENB OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends preamp

.subckt latch INP INN CLK Q QB VALID VDD VSS
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM1 XA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XM2 XB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5 OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6 OUTB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends latch

.subckt comparator INP INN TE STROBE IBIAS CMP VDDP VDD VSS
XPRE INP INN OUTP OUTN EN ENB IBIAS VDDP VSS preamp
XLAT OUTP OUTN STROBE CMP CMPB VALID VDD VSS latch
XMEP1 EN TEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCD TEDB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends comparator
