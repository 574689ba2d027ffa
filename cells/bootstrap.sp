* Bootstrapped sampling switch

.subckt bootstrap IN OUT SAMPLE VDD VSS

* sample phases
* At turn-off the chain releases the boost pfet, then kicks the gate down, then pulls it to VSS.
* Every stage here is sized against Miller bumps, which at the cold, low-supply corners otherwise take
* a logic node close to 0.1 V beyond the rails at each edge. Where resizing only moved the bump to the
* next stage, a 2 x 2 um MIM load on the node divides it instead.
* weak pull-up, so that SAMPLEB rises slowly into the next stage
XMPINV1 SAMPLEB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNINV1 SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* lvt pull-down conducts before the pull-up lets go, so SAMPLED never floats at the edge
XMPINV2 SAMPLED SAMPLEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNINV2 SAMPLED SAMPLEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* SAMPLEB's rise coupled SAMPLED 90 mV above VDD through XMNINV2 at fs_cold_low
XCSAMPLED SAMPLED VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMPINV3 SAMPLEDB SAMPLED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNINV3 SAMPLEDB SAMPLED VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* wide, it drives the kick capacitors and must hold KICK while the gate swings
* A wider pull-up raises the gate faster at turn-on than the top plate can follow, so the keeper
* below takes over once KICKB has fallen.
XMPINV4 KICK SAMPLEDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* lvt and wide, it holds KICK low while the cascode drains the gate, and it closes the gap that
* left KICK floating at mid-swing of SAMPLEDB at cold
XMNINV4 KICK SAMPLEDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* keeper, on while tracking, for the gate's rise that the kick capacitors couple into KICK
XMPKEEP KICK KICKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* lvt pull-down keeps KICKB from floating at the edge
XMPINV5 KICKB KICK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNINV5 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* A small load on KICKB divides the Miller bump that KICK's fast fall couples into it,
* which otherwise takes KICKB 0.1 V below VSS at slow_cold.
XCKICKB KICKB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* hold, high once SAMPLE and KICK are both low
XMPNORA NORMID SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPNORB HOLD KICK NORMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNORA HOLD SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNNORB HOLD KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Slows HOLD's rise, which coupled GATELOW 90 mV above VDD, and divides KICK's fall into HOLD.
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gate discharge
* GATELOW rises with SAMPLE but falls only after the kick, so the cascode never sees more than VDD.
* The pull-down is lvt so that it conducts before the pull-up lets go, and the 4 um cascode loads
* GATELOW. Both keep HOLD's rising edge from bumping GATELOW above VDD.
XMPLOW GATELOW HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNLOW GATELOW HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNCASC GATE VDD GATELOW VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gate kick
* Four units take the gate down by about 0.7 VDD in some 50 ps. The boost pfet is still on then,
* but its resistance times the boost capacitor is about 1.5 ns, so the gate drops anyway. The switch
* is then just below threshold, and the cascode pulls the gate down from a few hundred mV above IN
* rather than from IN + VDD. With three units, at low MIM capacitance and 85 C the gate stayed
* 0.5 V above IN after the kick, and the grounded bottom plate put VDD + 0.07 V across XMNFOLLOW.
XCKICK1 KICK GATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK2 KICK GATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK3 KICK GATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK4 KICK GATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* boost capacitor
* 21 x 21 um, so the switch sees about 0.93 VDD while tracking (0.92 with 17 x 17 um)
XCBOOST BOOSTBOT BOOSTTOP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* recharge, well on the boosted plate
XMPCHARGE BOOSTTOP GATE VDD BOOSTTOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Driven from KICKB, so the bottom plate is held until the gate is up and is grounded only after the kick.
* 6 um keeps it at VSS while the boost plate shares its charge with the gate node and PASSGATE falls.
XMNCHARGE BOOSTBOT KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* boosted gate path
* 2 um so that the gate rises in about 1 ns
XMPBOOST GATE PASSGATE BOOSTTOP BOOSTTOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNFOLLOW BOOSTBOT GATE IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* boost pfet control
* PASSGATE follows the bottom plate while tracking, so the boost pfet sees only the boost voltage.
* Both devices are small to keep SAMPLED's edge from bumping PASSGATE, and the lvt pull-down
* conducts before the pull-up lets go.
XMPPASS PASSGATE SAMPLED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNKICK PASSGATE SAMPLED BOOSTBOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* long and weak, it only has to hold PASSGATE while tracking
XMNTIE PASSGATE GATE BOOSTBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Divides SAMPLED's rise into PASSGATE, which put VDD + 0.09 V across XMNKICK at turn-on, and slows
* the gate's rise so that a top plate far from IN follows before the boost is complete. It carries
* no charge while tracking, because PASSGATE then sits on the bottom plate.
XCPASS PASSGATE BOOSTBOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* sampling switch
* 8.5 um gives 172 ohm at 1.4 V input, ss, 85 C and 1.62 V, against 200 ohm
XMSWITCH OUT GATE IN VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 as=2.465 ad=2.465 ps=17.58 pd=17.58

* wire estimates
CWGATE GATE VSS 1f
CWBOOSTTOP BOOSTTOP VSS 0.5f

.ends bootstrap
