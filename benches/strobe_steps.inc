* Time-step bounds after each strobe

* A StrongARM latch near balance is not regenerated when ngspice takes long
* steps, and the SR latch then passes on the previous decision. Each burst
* puts a breakpoint every 200 ps for 6 ns from a strobe's clock edge, which
* keeps every step under 100 ps there. The sources drive nothing.
.subckt strobe_burst at=0
VBURST burst 0 PWL(0.0n 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1.0n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0
+ 2.0n 0 2.2n 0 2.4n 0 2.6n 0 2.8n 0 3.0n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0
+ 4.0n 0 4.2n 0 4.4n 0 4.6n 0 4.8n 0 5.0n 0 5.2n 0 5.4n 0 5.6n 0 5.8n 0
+ 6.0n 0) td={at}
.ends

* ten strobes of a conversion, from the rising edge that starts cycle 14
.subckt conversion_bursts at=0 tclk=208.333n
X14 strobe_burst at={at}
X15 strobe_burst at={at + 1*tclk}
X16 strobe_burst at={at + 2*tclk}
X17 strobe_burst at={at + 3*tclk}
X18 strobe_burst at={at + 4*tclk}
X19 strobe_burst at={at + 5*tclk}
X20 strobe_burst at={at + 6*tclk}
X21 strobe_burst at={at + 7*tclk}
X22 strobe_burst at={at + 8*tclk}
X23 strobe_burst at={at + 9*tclk}
.ends
