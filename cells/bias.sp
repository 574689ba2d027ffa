* Beta-multiplier bias

.subckt bias IBIAS TE VDD VSS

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
* Each segment is drawn 10.2 um long. See the temperature coefficient below for
* the length that is simulated.
XR1 degen t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l={seg_l_sim}
XR2 r12 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l={seg_l_sim}
XR3 r23 t3 VSS sky130_fd_pr__res_xhigh_po_0p35 l={seg_l_sim}
XR4 r34 t4 VSS sky130_fd_pr__res_xhigh_po_0p35 l={seg_l_sim}

* res_xhigh_po temperature coefficient, a model correction and not a drawn part
* ngspice drops the kit's tc1 and tc2 for res_xhigh_po, because the kit writes the
* body as an expression in v(t1,t2), and it cannot pass temper into a subcircuit
* parameter such as l. The body of a drawn segment (10.2 - 0.0592 um) is therefore
* simulated as two parts in series: the kit segment with its body scaled to its value
* at 125 C, and a resistor that adds the rest of body (1 + tc1 (T - 25) +
* tc2 (T - 25)^2), with the kit's own tc1, tc2 and sheet resistance. Both parts stay
* positive below 125 C. A negative part would make the segment's end nodes unstable
* in transient. ngspice makes both parts behavioural sources, which have no thermal
* noise, so in .noise a segment makes only its heads' noise (a check at tt gave
* 1.9 nV/sqrt(Hz) for a 75 kohm segment). Drop the four series parts with the wire
* estimates once the cell is drawn.
.param seg_body = {sw_sky130_fd_pr__res_xhigh_po_rs*(10.2 - 0.0592)/(0.35 - 0.056 + 2*sw_polycd - 0.0672*0.34)}
.param seg_tc1 = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param seg_hot = {1 + seg_tc1*100 + 2.7e-6*100*100}
.param seg_l_sim = {0.0592 + (10.2 - 0.0592)*seg_hot}
.param seg_rest = {seg_body*(1 + seg_tc1*(temper - 25) + 2.7e-6*(temper - 25)**2 - seg_hot)}
RTC1 t1 r12 r={seg_rest}
RTC2 t2 r23 r={seg_rest}
RTC3 t3 r34 r={seg_rest}
RTC4 t4 VSS r={seg_rest}

* pmos mirrors
* 60 nA/um and L = 4 for matching and output resistance, gm/ID 13 at tt
XMP1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* output branch, on during TE only
* three repeats give 0.73 uA out of IBIAS at tt; two (0.27 uA at slow_cold) left the
* drawn preamplifier's time constant at 9.0 ns there against 8
XMP3A IBIAS pout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP3B IBIAS pout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP3C IBIAS pout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output gate, held and lifted outside TE
* Pulling the output gates to VDD or switching the branch's drain or source would
* move up to 0.4 pF of gate and channel charge onto pbias or IBIAS at every TE, and
* IBIAS floats outside TE to hold the preamplifier's tail gate. So pout is parted
* from pbias outside TE, keeps its charge, and is lifted by the MIM from LIFT to
* about VDD, which turns the branch off. At the next TE the same MIM lowers it back
* to the voltage that it held, and only then is it joined to pbias again.
* The lift is 0.53 V at tt, 0.56 V at slow_cold and 0.48 V at fast_hot. A 3.8 um
* plate, which lifts about 0.4 V, left the branch leaking 2 to 4 nA into IBIAS
* at 85 C.
XCLIFT pout lift sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* pass gate pbias to pout, on while TE and its delayed copy are both high
* The nfet_01v8_lvt half conducts at slow_cold, where pbias is 0.92 V and the
* pfet_01v8 half is below its threshold. Standard Vt for the pfet, because pout
* rises above VDD at fast_hot and a low-Vt pfet would leak the lift away.
XMPASSP pout passb pbias VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPASSN pout pass pbias VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pass gate during start-up
* On a supply ramp the lift MIM and the output gates follow VDD, which would keep
* the branch off, and IBIAS would reach the first TE at 0 V: the first conversion's
* trials then decided in up to 69 ns at slow_cold. While the start-up kick is high
* this device joins pout to pbias, so the branch charges IBIAS towards VDD, where
* it stops, and the first TE's bias diode brings it down in a few ns.
XMKICK pout kick pbias VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* tail gate hold
* IBIAS floats outside TE. About 0.27 pF here, beside the 0.1 pF of the
* preamplifier's mirror gates, divides the charge that the lift and the diode
* switch put on it as TE falls and rises, and its drift over the tracking
* pause. With the gates alone the tail current 10 ns into a conversion's first
* TE was 91 % of its settled value on the extracted core at slow_cold.
XCHOLD IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* TE delay, two minimum inverters
XMD1P teb TE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMD1N teb TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMD2P ted teb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMD2N ted teb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PASSB = NAND(TE, TED) opens the pass gate before the lift and closes it after
XMN1P passb TE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMN2P passb ted VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMN1N passb TE nandm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMN2N nandm ted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPIP pass passb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPIN pass passb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* LIFT = NOR(TE, TED), high only while both are low
* 1 um pull-ups move the lift MIM within about 0.3 ns
XMR1P norm TE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR2P lift ted norm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR1N lift TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMR2N lift ted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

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
