* Enabled preamplifier
.subckt preamp INP INN OUTP OUTN EN ENB TE IBIAS VDDP VSS

* bias diode, closed during TE only
* sized for 0.5 uA at gm/ID 18 (tt); the bias cell gives 0.73 uA at tt and 0.41 uA
* at slow_cold. Long L for mirror matching
XMB BIASD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* diode switch
* The bias cell's output stops outside TE, so this switch opens and IBIAS holds the
* tail gate on XMB and the four tail units. The same device closing at the next TE
* takes back its own channel charge. L 1 keeps its leakage at 85 C in the pA range.
XMG BIASD TE IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* tail mirror
* four diode units give four times IBIAS (2.9 uA at tt), repeated so that each unit
* draws its own mismatch
XMT1 TAILD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT2 TAILD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT3 TAILD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT4 TAILD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* tail switch
* The mirror gate stays biased and only this series switch is gated, so the tail
* reaches full current within a nanosecond of EN rising. Standard Vt keeps its
* leakage at 85 C in the pA range.
XMS TAIL EN TAILD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
* sized for 1 uA each at gm/ID 23 (tt), 27 (slow_cold) and 20 (fast_hot); they now
* carry twice IBIAS each. Small gate for C_p
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* diode loads
* sized for 0.6 uA/um at gm/ID 8 (tt); long L keeps the output common mode at
* 0.80 V at slow_cold with the bias cell's current
XMDP1 OUTP OUTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDP2 OUTP OUTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDP3 OUTP OUTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDN1 OUTN OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDN2 OUTN OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDN3 OUTN OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* cross-coupled load units
* One unit against three diode units cancels part of the diode conductance, which
* raises the gain at the same output common mode. The unit is 0.46 wide, not 0.42,
* to keep 10 % of gain margin at slow_cold and sf_cold_low, where the bias cell gives
* little more than half its typical current. Its loop gain was 0.36 at tt with 0.49 uA
* of bias, before the bias cell gave 0.73 uA.
XMXP OUTP OUTN VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.46 l=2 as=0.13 ad=0.13 ps=1.5 pd=1.5
XMXN OUTN OUTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=0.46 l=2 as=0.13 ad=0.13 ps=1.5 pd=1.5

* output equalizer, on while EN is low
* minimum size, it only has to equalize within a half period
XMEN OUTP ENB OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMEP OUTP EN OUTN VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends preamp
