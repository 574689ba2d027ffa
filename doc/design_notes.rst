Design notes
============

Each design failure met while building goldcrest-sar is kept here with its cause and its fix. Figures are from the schematic, in ``signoff sim`` runs of each block's benches made while the block was designed, unless a note names another run.

Sampling switch
---------------

Cascode overstress at turn-off
   The boosted gate (IN + VDD) was first pulled down through one cascode with its gate at VDD, and the cascode's drain-to-source voltage reached about 2.0 V at slow_cold and 2.1 V at tt. Three unit MIM capacitors now kick the gate down from a delayed SAMPLE phase to about IN + 0.2 V before the cascode discharges it.

Boost plate below VSS at turn-on
   The boost pfet connected while the gate pull-down was still on, and the bottom-plate switch let go too early, so the boost capacitor's bottom plate went to -0.4 V. A phase chain now orders the edges: the boost pfet's gate follows a delayed SAMPLE, the gate pull-down is held by the OR of SAMPLE and the kick, and the bottom-plate switch is driven from the inverted kick and widened to 4 um.

Miller bumps beyond the rails
   At slow_cold the standard pfet's threshold is near 1 V, so lightly driven inverter outputs floated at each edge and bumped 10 to 40 mV beyond VDD + 0.1 V for a few ps. Low-threshold pull-downs and resized stages keep every node inside the limit, with 0.25 mV of margin at slow_cold.

KICKB below VSS with the real comparator load
   The sampling-switch and DAC benches first loaded the top plates with a lone nfet_01v8_lvt gate in place of the comparator. With the real preamplifier there (off, fed by the bias cell), the bootstrap stress row was missed at slow_cold by 49 uV for 3.4 ps. KICK's fast fall coupled KICKB 0.1 V below VSS through the gate-to-drain capacitance of its inverter. A wider pull-down made it worse (1.7215 V against 1.72 V), and a low-threshold pull-up moved the worst stress to another edge (1.743 V). A 2 x 2 um MIM capacitor on KICKB divides the bump and leaves 4.5 mV of margin at slow_cold. In the CI run of the change, the whole circuit's analog power at tt rose from 2.67 uW to 3.07 uW, which the capacitor's own charge does not explain. The cause was not analysed.

Solver tolerance in the block benches
   With ngspice's default reltol of 1e-3 the DAC benches showed false settling tails of 0.2 to 0.4 mV, which read as up to 1 % of LSB-weight error, and missed stress peaks a few ps wide. The sampling-switch and DAC block benches use Gear integration with reltol 1e-5.

Comparator
----------

Wrong decision at fast_hot from the SR latch's loading
   A NOR SR latch on the StrongARM outputs loaded the two sides differently depending on the stored decision, and a +1 mV input was decided wrongly at fast_hot. Each StrongARM output now drives one inverter, and the inverters set a NAND SR latch, so the load is equal whatever the stored state. The pair of inverters and the NAND latch act as the NOR latch of the plan on inverted signals.

Latch noise set by the regeneration pair
   In .noise at the balance point, the minimum-size NMOS cross pair gave most of the latch's noise, flicker included. It was lengthened to W 2, L 0.5. A wider input pair made the balance-point figure worse, so the input pair stayed at W 2.

Diode loads too weak for gain and common mode together
   Plain pfet_01v8_lvt diode loads could not give a gain of at least 4 and an output common mode of at least 0.65 V at slow_cold together (about 4.3 at 0.62 V from the gm/ID tables). One cross-coupled unit per side against three diode units halves the load conductance. Its loop gain is about 1/3, so the preamplifier cannot latch.

Skew at the pins smaller than at the sources
   The kit buffer falls faster than it rises, so 0.5 ns of TE-before-STROBE skew at the bench's sources reached the comparator pins as only 0.38 to 0.43 ns. The history bench drives 0.65 ns and prints the skew that it applied at the pins.

First DONE after power-up one bit off with an early comparator
   An early cut of the comparator, run in the whole-circuit levels bench at tt, gave 112 for the first DONE after the supply ramp and 56 for a later conversion of the same level. The first conversion's decisions each came one strobe late, so every bit took the previous decision. The cut that followed gives equal codes at all three corners. The cause in the early cut was not analysed, and the ``powerup_code`` row now guards the case.

Latch offset from unbalanced wiring in the drawn core
   The first drawn core wired each row in its own channel, and the StrongARM's nodes XA and XB got up to 0.6 fF of unequal wiring. In ``signoff sim`` runs at tt made while the core was drawn, the extracted core's trip point moved by 2.7 mV (0.03 mV on the schematic), and a 1 mV input was decided wrongly. The latch's P and N rows now share one channel, whose tracks nest XA, XB, OUTA and OUTB mirror-symmetrically about CLKB, and the P row is moved sideways until the stubs of the two rows keep clear. In the comparator configuration's sign-off run on a copy of the worktree whose cells had their wire estimates removed, the extracted core's trip point is +0.86 mV at tt, +1.39 mV at slow_cold and +0.45 mV at fast_hot.

Decision slowed by the latch's wiring in the drawn core
   With 10 to 15 fF of wiring on each StrongARM node, the extracted core took 4.8 ns at tt to decide in those runs, against 1.45 ns on the schematic. The shared channel, li ties for diodes and dummies, one stub for each two gates of a net, li bars under the tails, and the SR and VALID gates beside the output inverters bring XA and XB to about 5 fF and OUTA and OUTB to 7.6 fF. In the same run the decision takes 2.85 ns at tt, 4.65 ns at slow_cold and 2.17 ns at fast_hot, which leaves 7 % of margin at slow_cold.

Second sample missed at slow_cold in the decision bench
   The first decision bench sampled each input through minimum transmission gates, which at slow_cold moved the top plates only from +1 mV to +0.9 mV in 70 ns, so the second decision took the wrong sign on the schematic too. The bench samples the common mode once and steps the bottom plates, as the DAC does.

Bias
----

Current 18 % low
   The kit's model narrows 0.35 um res_xhigh_po resistors, so a resistor sized from the nominal sheet resistance gave 0.40 uA instead of 0.49 uA. Each of the four segments was shortened from 12.5 um to 10.2 um.

A dead start-up hidden by uic
   With ``uic`` the start-up transient began from the ``.nodeset`` values of the live state, with the loop already running while the supply was still near zero. The bench now solves its transient start at 0 V supply and takes the live current from a separate operating point.

Start-up overshoot
   The first start-up circuit overshot to 6.2 uA and held its kick node high for 1 us. A smaller injector, a 32 fF coupling capacitor and a stronger sense device bring the peak to 5.1 uA and the settling into ±10 % to 1.2 us.

A missing start-up is caught only at slow_cold
   With the start-up circuit removed from a scratch copy, leakage alone started the loop in 4.66 us at tt and 1.50 us at fast_hot, which passes the 5 us row. At slow_cold the loop stayed at 0.8 nA, and the bench printed a failing t90 of 10 us. The start-up rows at slow_cold therefore carry the check.

Logic and simulation
--------------------

Outputs above bit 31 of a d_cosim port
   ngspice's Verilator shim tests output bits with a 32-bit shift, so a single 50-bit output port reads bit 31 and above wrongly. The d_cosim wrapper has one input vector and two output ports of 25 bits, both indexed from 0, which d_cosim numbers in order as one list.

Port order after synthesis
   Yosys's read_slang reordered the ports of sar_ctrl, which broke the SPICE netlist's port order. Synthesis reads the RTL with ``read_verilog -sv``.

Maximum time step of the whole-circuit runs
   The first whole-circuit sine used a print step of 0.2 ns, which ngspice also takes as the largest time step, and had not finished after 13 minutes of CPU time, when it was stopped. With a 5 ns largest step and the solver's own step control, the same bench ran its 17 conversions in 3 min 39 s at tt, in a ``signoff sim`` run with an early comparator cut.

Block figures printed under prefixed names
   The sampling-switch and DAC benches first printed their figures as ``dac.reach_v = ...``, with the bench's name in front, and the first CI run found no figure for their six rows. The benches now print plain names (``reach_v = ...``), as every other bench does.
