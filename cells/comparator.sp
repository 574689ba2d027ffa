* Comparator core
.include preamp.sp
.include latch.sp

.subckt comparator INP INN TE STROBE IBIAS CMP VDDP VDD VSS

XPRE INP INN OUTP OUTN EN ENB TE IBIAS VDDP VSS preamp
XLAT OUTP OUTN STROBE CMP CMPB VALID VDD VSS latch

* TE falling-edge delay
* The weak pull-up and the MIM load hold TEDB low after TE falls, so EN stays high
* when the gated TE falls before STROBE rises. TE may fall up to 2.4 ns ahead of
* STROBE at fast_hot (3.9 ns at tt, 7.7 ns at slow_cold). The same delay
* keeps the preamplifier on for that long after each strobe. A 0.42/2 pull-up into
* 20 fF of MIM sets it.
XMDP TEDB TE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDN TEDB TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCD TEDB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* enable gate, minimum size
* valid inverter
XMVP VALIDB VALID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMVN VALIDB VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* hold term, HOLDB = !(STROBE * VALIDB)
XMHP1 HOLDB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMHP2 HOLDB VALIDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMHN1 HOLDB STROBE HM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMHN2 HM1 VALIDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* enable, EN = !(TEDB * HOLDB) = TE + STROBE * !VALID
XMEP1 EN TEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMEP2 EN HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMEN1 EN TEDB EM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMEN2 EM1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends comparator
