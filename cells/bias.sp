* Beta-multiplier bias

.subckt bias IBIAS VDD VSS

* nmos pair, 1 to 8 in weak inversion
* diode at 31 nA/um, gm/ID 24 at tt
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* eight repeats of the diode at 3.7 nA/um, gm/ID 25 at tt
XMN2A pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2B pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2C pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2D pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2E pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2F pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2G pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2H pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* degeneration, 4 x 75 kohm
* The pair leaves 71 mV across it at tt (n UT ln 8), so 300 kohm sets 0.24 uA.
XR1 degen r12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.2
XR2 r12 r23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.2
XR3 r23 r34 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.2
XR4 r34 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.2

* pmos mirrors
* 60 nA/um and L = 4 for matching and output resistance, gm/ID 13 at tt
XMP1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* two repeats give 0.49 uA out of IBIAS at tt
XMP3A IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP3B IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* start-up
* The kick node is coupled to the supply ramp and held up only by the
* leakage of an off pfet, so it draws no static current. Once nbias rises
* the sense device holds kick at VSS and the injector is off.
* 32 fF couples kick to the ramp
XCK kick VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* off pfet_01v8 keeps kick up with leakage alone
XMPK kick VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sense, 1/4 of the diode, 60 nA when saturated
XMNS kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* weak injector pulls pbias down while kick is high
XMNK pbias kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire estimates
CWNBIAS nbias VSS 2f
CWPBIAS pbias VSS 2f
CWDEGEN degen VSS 2f

.ends bias
