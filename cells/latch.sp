* StrongARM latch
.subckt latch INP INN CLK Q QB VALID VDD VSS

* clock inverter
* drives the tail and four resets with edges near 100 ps
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86

* tail, on while CLK is high
* Standard Vt for low leakage in reset. 1.25 um, not 2, so that the input pair runs
* at a lower current density: at fast_hot and 1.62 V its gm/ID and the integration
* gain rise from 0.44 to 0.53, which brings the noise from 0.61 to 0.48 mV rms on
* the schematic core, for 2.72 ns of decision at slow_cold instead of 2.36.
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 as=0.36 ad=0.36 ps=3.08 pd=3.08

* input pair
* pfet_01v8_lvt so that the gates work from 0.75 V to 1.55 V of common mode.
* 4 um wide so that the regeneration devices' noise, divided by the integration gain
* (gm/ID)|Vth| of this pair, stays small at the hot corners, where |Vth| is 0.1 V.
XM1 XA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 XB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cross-coupled pair
* The PMOS are half the input pair. The NMOS use L 0.5 because their flicker noise
* leads the latch's .noise at the balance point. Both are wide enough to leave the
* input pair saturated at the balance point with a 1.62 V supply and 0.9 V inputs.
XM3 OUTA OUTB XA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4 OUTB OUTA XB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5 OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6 OUTB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* resets to VSS, minimum size
XMRA XA CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRB XB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRC OUTA CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRD OUTB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output inverters
* Each side sees one inverter whatever the stored decision, so the SR latch state
* does not load one side more than the other and leaves no memory in the latch.
XMIAP SA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMIAN SA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMIBP SB OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMIBN SB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* valid, NAND of the inverted outputs, minimum size
XMVP1 VALID SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMVP2 VALID SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMVN1 VALID SA VM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMVN2 VM1 SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* SR latch of two NAND gates, minimum size
* SB falls when INP is above INN and sets Q
XMQP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMQN1 Q SB QM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMQN2 QM1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBP1 QB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBN1 QB SA QBM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMBN2 QBM1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends latch
