* comparator, extracted, renumbered
.subckt comparator INP INN TE STROBE IBIAS CMP VDDP VDD VSS
X0 xlat_outa xlat_outb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
X1 outn INP xpre_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
X2 xlat_tail outp xlat_xa VDD sky130_fd_pr__pfet_01v8_lvt ad=0.11 pd=0.95 as=0.11 ps=0.95 w=0.5 l=0.35
X3 VDDP outp outp VDDP sky130_fd_pr__pfet_01v8_lvt ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=2
X4 xlat_xb outn xlat_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.11 pd=0.95 as=0.11 ps=0.95 w=0.5 l=0.35
X5 outp INN xpre_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
X6 xpre_tail en xpre_taild VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X7 xpre_taild IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.57 as=0.14 ps=1.28 w=1 l=2
X9 outn outn VDDP VDDP sky130_fd_pr__pfet_01v8_lvt ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=2
X10 xlat_outb xlat_outa VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
X11 outp enb outn VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.78 as=0.2 ps=1.78 w=0.42 l=0.15
X12 xlat_xa outp xlat_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.11 pd=0.95 as=0.11 ps=0.95 w=0.5 l=0.35
X13 xlat_tail outn xlat_xb VDD sky130_fd_pr__pfet_01v8_lvt ad=0.11 pd=0.95 as=0.11 ps=0.95 w=0.5 l=0.35
X14 VDD xlat_clkb xlat_tail VDD sky130_fd_pr__pfet_01v8 ad=0.94 pd=4.94 as=0.94 ps=4.94 w=2 l=0.15
X15 en tedb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.27 pd=1.49 as=0.27 ps=1.49 w=0.84 l=0.15
X16 VDDP outp outn VDDP sky130_fd_pr__pfet_01v8_lvt ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=2
X17 tedb VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 outp VSS 1.2e-15
Cw1 outp xlat_xa 1.6e-15
.ends comparator
