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
   The sampling-switch and DAC benches first loaded the top plates with a lone nfet_01v8_lvt gate in place of the comparator. With the real preamplifier there (off, fed by the bias cell), the bootstrap stress row was missed at slow_cold by 49 uV for 3.4 ps. KICK's fast fall coupled KICKB 0.1 V below VSS through the gate-to-drain capacitance of its inverter. A wider pull-down made it worse (1.7215 V against 1.72 V), and a low-threshold pull-up moved the worst stress to another edge (1.743 V). A 2 x 2 um MIM capacitor on KICKB divides the bump and leaves 4.5 mV of margin at slow_cold. In the CI run of the change, the whole circuit's analog power at tt rose from 2.67 uW to 3.07 uW, which the capacitor's own charge (about 12 nW) does not explain. The rise came from one stalled latch decision in the power run (see "Latch decisions stalled by long time steps" below), not from the capacitor.

Stress at the crossing corners
   At the crossing corners of the specification's ranges (``signoff sim benches/crossings.toml bootstrap``), the cut of ef6ed7f missed the stress row at fs_cold_low by 1.8 mV. SAMPLED rose to 1.7218 V for 18 ps at a turn-off, coupled through XMNINV2 as SAMPLEB rose, and every cold corner at 1.62 V sat within 0 to 18 mV of the limit. The bumps came from several stages in turn: SAMPLE itself (the kit buffer's own overshoot, 94 mV beyond VDD), SAMPLED at turn-off, PASSGATE at turn-on (VDD + 0.094 V across XMNKICK), GATELOW as HOLD rose, and KICK below VSS as the cascode drained the gate at the fast corners.

   The bench first lacked the top level's 20 fF wire estimate on SAMPLE, and with it the buffer's overshoot fell to 40 mV or less. The cut now divides each remaining bump where it forms instead of retiming the chain. A 2 x 2 um MIM capacitor loads SAMPLED and another loads HOLD, a third couples PASSGATE to the bottom plate, XMNINV4 is an 8 um lvt device, and a 4 um keeper holds KICK while tracking. XMNCHARGE is 6 um and XMNINV5 1.5 um, so that the bottom plate stays at VSS as PASSGATE falls. A fourth kick unit takes the gate lower before the bottom plate is grounded. The worst margin over the three locked corners and the ten crossing corners is now 45.8 mV (ss_cold_high), and no bump passes VDD + 0.055 V.

   These attempts failed, each run on the schematic at the corners named:

   - Low-threshold pull-ups (pfet_01v8_lvt, L 0.35 um) in XMPINV2, XMPPASS and XMPLOW. Their longer channels coupled SAMPLED's rise into PASSGATE, and the margin fell to -44 mV at slow_cold and -49 mV at fs_cold_low.
   - The PASSGATE capacitor to VSS rather than to the bottom plate. PASSGATE then lagged the bottom plate at turn-on, with VDD + 0.095 V across the boost pfet at fast_hot.
   - XMNINV2 narrowed from 2 um to 1 um. SAMPLED still reached VDD + 0.090 V at slow_cold.
   - No PASSGATE capacitor once SAMPLED had its load. At the first turn-on, with the top plate at 0 V and 1.38 V at IN, the gate rose faster than the top plate followed, and the switch's gate-to-drain voltage reached VDD + 0.143 V at ff_rc_high_hot.
   - XMPINV4 widened to 12 um and 16 um, to cut the gate's rise that the kick capacitors couple into KICK. The same first turn-on reached VDD + 0.084 V and VDD + 0.120 V at fast_hot.
   - A 3 x 3 um or 4 x 4 um load on KICKB with the 16 um XMPINV4, to release the bottom plate later. The gate then rose on a grounded plate, with VDD + 0.128 V and VDD + 0.140 V across XMNFOLLOW at fast_hot.
   - Two kick units instead of three. The gate stayed higher after the kick, with VDD + 0.071 V to VDD + 0.097 V across XMNFOLLOW at ss_hot_low when the bottom plate was grounded.
   - XMNFOLLOW narrowed to 0.5 um or lengthened to 0.5 um, to slow the gate's rise. KICK's overshoot lasted longer, and the margin at fast_hot fell to 13 mV.
   - XMPINV5 narrowed to 1 um, to ground the bottom plate later at turn-off. The margin at ss_rc_low_hot stayed at 34 mV, against 51 mV with the fourth kick unit.
   - The keeper removed, or XMNCHARGE and XMNINV5 back at 4 um and 1 um. Each left 34 to 35 mV at the worst corner, so both were kept.

   Note that with the final cut the margin still depends on the SAMPLE driver. Without the wire estimate in the bench it is 7 mV at fs_cold_low, set by SAMPLE itself at VDD + 0.093 V, while the switch's own nodes stay within VDD + 0.065 V. The pair's supply power at tt rose from 0.15 uW to 0.28 uW.

Switch resistance at slow, hot, low supply
   The worst corner for Ron is ss, 85 C and 1.62 V, which the locked corners do not cover. The cut of ef6ed7f gave 191 ohm there (ss_hot_low and ss_rc_low_hot) against 200 ohm. The boost capacitor grew from 17 x 17 um to 21 x 21 um, and the switch from 8 um to 8.5 um, which gives 172 ohm. The fourth kick unit costs about 5 ohm of that. The switch's extra junction and overlap on the top plate move the DAC reach by less than 1 mV, to 0.9824, 0.9846 and 0.9793 V at tt, slow_cold and fast_hot (``signoff sim signoff/goldcrest.toml dac``).

Terminal voltages against the kit's rating
   The bench holds every gate-to-channel and drain-to-source voltage to VDD + 0.1 V, the rule of plain logic on the same supply. At fast_hot that allows 2.08 V against the kit's 1.95 V rating of 1.8 V devices, and the cut of ef6ed7f reached 2.057 V in edge bumps on SAMPLED and GATELOW. The bench now also prints the worst voltage outside the 11 ns around each SAMPLE edge (``steady_beyond_vdd_v``), the worst bump (``bump_beyond_vdd_v``), the longest time that one edge spends beyond half the worst bump's height (``bump_half_width_ps``) or beyond VDD + 10 mV (``bump_ps``), and the SAMPLE buffer's own overshoot (``sample_driver_bump_v``). Over the thirteen corners the steady figure is at most 0.11 mV and the worst bump 54 mV, and at fast_hot the worst voltage is 2.033 V. The widest excursion is KICK's after each turn-on, 15 to 36 mV beyond VDD and more than 10 mV beyond it for up to 1.7 ns, because the kick capacitors couple the gate's rise into KICK while the gate follows IN back from the charge shared with the top plate.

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
   An early cut of the comparator, run in the whole-circuit levels bench at tt, gave 112 for the first DONE after the supply ramp and 56 for a later conversion of the same level. The first conversion's decisions each came one strobe late, so every bit took the previous decision. The cut that followed gives equal codes at all three corners. The early cut is not in the project's history, so it could not be run again. The mechanism that registers the previous decision is the stalled decision described in the next note, which those runs did not guard against. The ``powerup_code`` row guards the case, and every whole-circuit run now bounds its time step after each strobe and prints its slowest decision.

Latch decisions stalled by long time steps
   The whole-circuit runs let ngspice take steps of up to 5 ns. A StrongARM latch near balance grows its imbalance with a time constant of about 0.13 ns, and an implicit integrator with a step of more than twice that time constant does not grow it at all. In the power run at tt, one strobe (cycle 21 of the first measured conversion, with both top plates at 0.888 V) held both latch outputs near 0.76 V for 93 ns and drew 5.05 pJ, where every other strobe drew 0.21 to 0.42 pJ. That one strobe was the 0.46 uW by which the analog power rose with the KICKB capacitor. When such a stall outlasts the strobe, the SR latch keeps the previous decision and the logic registers it. Each whole-circuit deck now holds a burst of breakpoints every 200 ps for 6 ns after every strobe's clock edge (``benches/strobe_steps.inc``), which keeps the steps there under 100 ps, and prints the slowest time from STROBE rising to VALID rising, which the ``decision_*`` rows hold to 5 ns.

Breakpoint bursts that cost twelve times the run
   The first bursts were PULSE sources with a 50 ps period. Each period puts four breakpoints into the run, and ngspice restarts its step at a tenth of the gap after each one, so a four-conversion sine run at tt grew from 11,117 to 134,106 time points and from 62 s to 7 min 9 s. A PWL source with one point every 200 ps keeps the largest step near 90 ps and adds about 135 points a strobe.

Preamplifier gain at the cold corners on the bias cell
   With the preamplifier fed from the bias cell and the resistors' temperature coefficient restored, the bias gives 0.272 uA at slow_cold and 0.316 uA at sf_cold_low, and the tail about 1.1 uA. The gain fell to 4.24 at slow_cold and 4.20 at sf_cold_low, against a minimum of 4. Widening the two cross-coupled load units from 0.42 um to 0.48 um gave 4.86 and 4.78, but the time constant at fs_cold_low rose to 6.88 ns, and to 7.29 ns once the latch input pair below was widened, against 7.2 ns for a 10 % margin. At 0.46 um the gain is 4.64 at slow_cold and 4.58 at sf_cold_low, and the time constant is 7.06 ns at fs_cold_low. The tail current was not raised, because the preamplifier's 0.8 uW budget at tt leaves room for about 8 % more.

Latch noise with a derived integration gain
   The noise bench divided the latch's regeneration noise by a fixed integration gain of 3.5. Derived from the latch input pair's gm/ID and threshold at its clocked balance point, the gain is 1.72 at tt, 3.89 at slow_cold and 0.28 at fast_hot, where the pair's threshold is 62 mV. The noise row then read 0.78 mV rms at fast_hot. A 0.5 um input pair length gave 0.30 mV rms but a decision time of 4.40 ns at slow_cold. A 0.3 um tail length gave 0.66 mV rms. A 4 um input pair gave 0.37 mV rms at fast_hot, but 0.98 mV rms at ff_hot_low and 0.71 mV rms at ss_rc_low_hot. At a 1.62 V supply with 0.9 V inputs, the cross-coupled devices left the input pair in triode at the balance point (0.08 V across it), so its gain was small and the NMOS pair's noise large. Doubling the cross-coupled devices (PMOS 2 um, NMOS 4 um) keeps the pair saturated. The row then read at most 0.46 mV rms over the locked and crossing corners on the schematic core. The drawn core read 0.640 mV rms at fast_hot and 1.62 V, as the next notes give.

Breakpoints that spoil the latch decision
   The history bench first bounded the time step after each strobe with unconnected pulse sources, as for the whole-circuit benches. ngspice restarts its integration at first order after every breakpoint, which damps the latch's regeneration, so a train of breakpoints every 50 ps or 100 ps gave decisions of the wrong sign for inputs of a few uV. A 0.3 ns largest step moved the trip point too. The bench holds the step at 0.1 ns, which gives the same decisions as 0.05 ns near the trip point at tt.

Latch offset from unbalanced wiring in the drawn core
   The first drawn core wired each row in its own channel, and the StrongARM's nodes XA and XB got up to 0.6 fF of unequal wiring. In ``signoff sim`` runs at tt made while the core was drawn, the extracted core's trip point moved by 2.7 mV (0.03 mV on the schematic), and a 1 mV input was decided wrongly. The latch's P and N rows now share one channel, whose tracks nest XA, XB, OUTA and OUTB mirror-symmetrically about CLKB, and the P row is moved sideways until the stubs of the two rows keep clear. In the comparator configuration's sign-off run on a copy of the worktree whose cells had their wire estimates removed, the extracted core's trip point is +0.86 mV at tt, +1.39 mV at slow_cold and +0.45 mV at fast_hot.

Decision slowed by the latch's wiring in the drawn core
   With 10 to 15 fF of wiring on each StrongARM node, the extracted core took 4.8 ns at tt to decide in those runs, against 1.45 ns on the schematic. The shared channel, li ties for diodes and dummies, one stub for each two gates of a net, li bars under the tails, and the SR and VALID gates beside the output inverters bring XA and XB to about 5 fF and OUTA and OUTB to 7.6 fF. In the same run the decision takes 2.85 ns at tt, 4.65 ns at slow_cold and 2.17 ns at fast_hot, which leaves 7 % of margin at slow_cold.

Second sample missed at slow_cold in the decision bench
   The first decision bench sampled each input through minimum transmission gates, which at slow_cold moved the top plates only from +1 mV to +0.9 mV in 70 ns, so the second decision took the wrong sign on the schematic too. The bench samples the common mode once and steps the bottom plates, as the DAC does.

Preamplifier time constant of the first drawn core
   The preamp bench now measures the preamplifier inside the extracted core, with TE held high and STROBE low. On the first drawing, with the device sizes that it still has, the time constant is 10.6 ns at tt, 12.2 ns at slow_cold and 9.1 ns at fast_hot against a limit of 8 ns, where the schematic core with the same sizes gives 4.5, 4.8 and 4.0 ns (``signoff sim signoff/goldcrest.toml preamp --corner tt,slow_cold,fast_hot``, extracted and ``--schematic``). The wire estimates had put 4 fF on each output. The extraction puts about 15 fF from each output to other nets, 5.6 fF of it to VDDP, and 5.6 fF between OUTP and OUTN, which counts twice for a differential signal. The input capacitance rose from 15.4 fF to 19.9 fF a side at tt. The second drawing, at the resized devices, keeps OUTP and OUTN on tracks as far apart as its channel allows, and its time constant at slow_cold came to 8.96 ns (``signoff sim signoff/goldcrest.toml preamp --corner slow_cold``, extracted), still over the limit. The extracted capacitance was not reduced further. The bias cell's output now has three mirror units, not two, so the bias current at slow_cold rises from 0.27 uA to 0.41 uA. In the same kind of run the time constant is 7.03 ns at slow_cold, 6.10 ns at tt and 5.17 ns at fast_hot. The gain rises to 7.03 at fast_hot against a maximum of 8, and the output common mode falls to 0.80 V at slow_cold against a minimum of 0.65 V. At fs, -40 C, 1.62 V the time constant is 7.58 ns (``signoff sim benches/crossings.toml preamp --corner fs_cold_low``), so only 5 % of margin is left there. The whole circuit's power at tt is 9.05 uW with the extracted core (power bench in the .ci/run of commit 49e5baf), against 7.47 uW in an earlier power run on the schematic core with two units.

Drawing behind the resized devices on main
   The comparator's resized devices and the first drawing landed together, but the drawing still had the old sizes, so the CI run of that main failed LVS in signoff/comparator.toml, and its planted fault could not show a pass turning to a fail. The redrawn core matches the schematic. The fault's patch was made again against the redrawn rows, because its old hunk no longer applied (``patch`` exited 1 in a ``signoff run signoff/comparator.toml``).

Comparator noise at fast_hot and 1.62 V on the extracted core
   The noise bench on the extracted core reads 0.640 mV rms at fast_hot with a 1.62 V supply against 0.6 (the .ci/run of commit 49e5baf). The preamplifier's share through the sinc window is only 0.09 mV rms. The latch's 2.0 mV rms balance noise is divided by an integration gain of 0.44 at that operating point (output common mode 1.02 V, latch pair at 23 uA), and then by the preamplifier's gain of 6.9, which gives 0.63 mV. At tt, slow_cold and fast_hot at their own supplies the row reads 0.150, 0.192 and 0.309 mV. This was the first of the three recorded attempts.

   Cause: at 1.62 V the latch's input pair runs at 23 uA with its gates at 1.02 V, deep in strong inversion (gm/ID 4.1). The balance noise doubles from its value at 1.98 V (1.1 mV rms in the same run), and the small integration gain divides it by little. Second attempt, the fix: the latch tail was narrowed from 2 um to 1.25 um, so that the pair runs at 19.8 uA at a lower current density. On the schematic core (``signoff sim`` of noise at fast_hot and of latch at slow_cold, with the core's layout key taken out of a copy of signoff/goldcrest.toml), at fast_hot and 1.62 V, tails of 2, 1.5, 1.25 and 1 um gave 0.613, 0.529, 0.476 and 0.413 mV rms, and a 6 um input pair with the 2 um tail gave 0.503 mV, at the cost of more load on the preamplifier, whose time constant keeps only 5 % margin at fs_cold_low. The latch's decision at slow_cold grew from 2.36 ns to 2.72 ns (1.25 um) and 2.96 ns (1 um) on the schematic core, so 1.25 um keeps margin on both rows. On the extracted core of commit 8c37c05 (``signoff sim`` of noise at fast_hot and of latch at slow_cold, after ``make layout`` and a SIGNOFF PASS of signoff/comparator.toml) the row reads 0.503 mV rms with an integration gain of 0.53, and the latch decision takes 4.11 ns at slow_cold against 5.

Latch offset from the drawn wiring, at the latch's input
   On the first drawing the extracted core trips at +0.85 mV at tt, which the preamplifier's gain turns into 4.35 mV at OUTP - OUTN (6.37 mV at slow_cold and 1.70 mV at fast_hot). A 1 mV input at the latch, as the schematic bench applied it, would then be decided wrongly. The latch bench runs on the extracted core, finds the core's trip point by bisection, reads the preamplifier's gain from its first two steps, and puts OUTP - OUTN 1 mV above and 1 mV below its value at the trip point. It checks that half the difference of the two inputs is 1 mV within 10 %. The decision then takes 3.23 ns at tt, 5.48 ns at slow_cold and 2.36 ns at fast_hot, against 1.66, 2.43 and 1.39 ns on the schematic core with the same sizes.

Latch noise read at the wrong node or referred the wrong way
   The noise bench now takes the latch half of its estimate from the extracted core at its clocked balance point (TE and STROBE high, equal inputs) and reads each device's density from the run's netlist, because the extracted devices are renumbered. The outputs CMP and CMPB could not serve. There the SR latch also rests at its balance point, and its own devices read up to 74 mV rms at the input. The bench therefore reads the StrongARM outputs OUTA and OUTB. Referring the latch's devices to the comparator input at each frequency is wrong too, because above the preamplifier's pole the gain falls (0.17 at 500 MHz against 5.2 at tt), and each cross-coupled NMOS finger then read 2.4 mV rms. The post script refers them to OUTP - OUTN through the whole transfer divided by the preamplifier's gain at that frequency. On the schematic core this gives 1.62 mV rms at tt, as the earlier bench did with a separate latch.

Balance point missed by the operating-point solver
   With the latch clocked, gmin stepping left the schematic core's StrongARM decided (OUTA at 1.98 V) at fast_hot, and source stepping left the extracted core decided at slow_cold. Equal node sets on OUTA and OUTB did not help under signoff's settings. The bench solves by gmin stepping, tries source stepping when the outputs differ by more than 10 mV or lie outside 10 % to 90 % of the supply, and the post script fails a run whose operating point is not balanced or whose bias current has moved.

Mismatch seed of the history test
   The history test ran its mismatch case without a seed, so each bisection step drew new mismatch, and the shift came out 0.186 mV or 0.205 mV against 0.2 mV from one run to the next. The test now fixes the seed. The sample's switch mismatch moves both trip points by about 20 uV, so the test holds the trip points to 50 uV and the shift to two bisection steps.

Crossing corners and far-corner mismatch on the final core
   After the latch tail was narrowed, every block bench was run once at the ten crossing corners (``make crossings``, extracted core, commit 8c37c05) and the levels and history mismatch samples at slow_cold and fast_hot (``make mismatch``, 5 and 10 samples at each). Every run passed its own checks, and every figure in the logs was within the limit of its row in signoff/goldcrest.toml. The figures with the least margin were these:

   .. list-table::
      :header-rows: 1

      * - figure
        - limit
        - worst
        - where
      * - preamplifier time constant
        - 8 ns
        - 7.58 ns, and 7.25 ns at ff_rc_high_cold
        - fs_cold_low
      * - comparator noise
        - 0.6 mV rms
        - 0.503 mV rms
        - ff_hot_low
      * - latch decision at 1 mV
        - 5 ns
        - 3.78 ns
        - ss_rc_low_cold
      * - slowest STROBE-to-VALID time of the levels run
        - 5 ns
        - 4.27 ns, and 4.56 ns in sample 5
        - slow_cold
      * - preamplifier gain
        - 4 to 8
        - 4.87 and 6.94
        - sf_cold_low and ff_hot_low
      * - eight DC levels after the fit
        - 1.5 LSB
        - 0.857 LSB, the worst of the nominal runs and the samples
        - slow_cold and fast_hot
      * - history shift
        - 0.5 mV
        - 0.0049 mV, one bisection step
        - every corner and sample
      * - bootstrap Ron and stress margin
        - 200 ohm and 0 V
        - 172 ohm and 45.8 mV
        - ss_hot_low and ss_cold_high
      * - largest DAC half settling to 0.25 LSB
        - 20 ns
        - 9.07 ns
        - ss_cold_high
      * - DAC reach
        - at least 0.965 V
        - 0.9745 V
        - ss_rc_low_hot

   The narrower tail costs decision time, so the levels run's slowest decision at slow_cold rose from 3.56 ns to 4.27 ns, and one mismatch sample there keeps 9 % of margin. The history bench's own slowest decisions reach 4.96 ns at slow_cold and 5.04 ns in one sample there, because its bisection drives the latch with inputs of a few microvolts. That figure is printed and has no row. The history trip points lie between -9.9 mV and +6.1 mV over the samples, well inside the bisection's range of -19.7 mV to +20.3 mV.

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

Resistor temperature coefficient lost in simulation
   The kit writes the res_xhigh_po body as an expression in v(t1,t2), and ngspice then ignores its tc1 (-1.47e-3 - 5e-7 rs) and tc2 (2.7e-6, tnom 25 C). ngspice also cannot pass ``temper`` into a subcircuit parameter such as the segment length, so the body cannot be scaled there. A series resistor of body (tc1 (T - 25) + tc2 (T - 25)^2) beside each kit segment restored the coefficient, but it is negative above 25 C, and the preamplifier bench's transient diverged at tt. Each segment is now simulated as the kit segment with its body scaled to its 125 C value plus a positive series resistor that adds the rest. Note that the drawn length stays 10.2 um, and only the simulated body is scaled. The series parts are model corrections and must go, like the wire estimates, once the cell is drawn. With the coefficient the bias gives 0.489 uA at tt, 0.272 uA at slow_cold (0.322 uA without it) and 0.804 uA at fast_hot, and 0.289 uA to 0.776 uA over the crossing corners. Note that ngspice makes a behavioural source of a resistor whose value is an expression, the kit's body included, and such a source has no thermal noise. In .noise a 75 kohm segment gave 1.9 nV/sqrt(Hz) at tt, the noise of its two heads, against 35 nV/sqrt(Hz) for 75 kohm. The bias noise reaches the comparator as common mode, so the noise row does not see it.

False operating point in mismatch samples at slow_cold
   With the restored coefficient, 2 of 40 mismatch seeds at slow_cold found an operating point with the kit resistor bodies near 160 V and 40 uA out of IBIAS. The startup bench caught it, because IBIAS then never reached the live value, and printed a failing t90 of 10 us. ngspice's first direct Newton solve landed there. With ``option noopiter`` the solve starts from gmin stepping and found the live point in all 40 seeds, which the transient's final current confirms. Every bench that holds the bias cell sets that option.

Static current in the preamplifier's reference
   XMB carried the bias cell's whole output at all times and only the tail switch was gated, so 0.73 uA at tt flowed from VDD through the bias output into the preamplifier between windows (1.00, 0.85 and 1.20 uA at 85 C in the preamp_off runs of ba388eb). The output branch now conducts only while TE is high. Its gates (pout) are parted from pbias outside TE by a pass gate and lifted to about VDD by a 4.6 um MIM from a NOR of TE and its delayed copy, and XMB's diode connection is opened by a switch (XMG) on TE. IBIAS then floats and holds the tail gate between windows, on XMB, the four tail units and an 11 um MIM in the bias cell. On the extracted core the preamp_off bench reads 0.70, 0.76 and 0.35 nA in all outside TE at 85 C (tt, slow_cold, fast_hot), and the tail current 10 ns into the next conversion's first TE is 97.7 %, 96.0 % and 101.4 % of its settled value at the plain corners (``signoff sim signoff/goldcrest.toml preamp_off``, one corner a run).

   These ways were tried first, in trial decks of the bias cell and the schematic comparator at tt, ss -40 C and ff 85 C, which are not kept. Each turned the output branch off and on at every TE.

   - A switch in the branch's drain with its gates on pbias. The drain node rose to VDD outside TE, and at the next TE its charge raised the held tail gate by about 0.19 V and pbias moved by up to 18 mV, which the beta multiplier took about 100 ns to recover. The tail current 10 ns into the first TE was 151 % of its settled value at tt.
   - A switch in the branch's source. The floating source kept the branch conducting into IBIAS for about 100 ns after TE, which raised the held gate by 0.1 V, and pbias moved by up to 44 mV.
   - The gates pulled to VDD outside TE and joined to pbias again at TE. That would share about 0.4 pF of output gate with the beta multiplier's own pbias at every window, so it was not simulated.
   - XMB's source switched in place of its drain. The source node's swing coupled through XMB's gate capacitance into the held gate, and the tail current 10 ns into the first TE was 78 % to 94 % of settled.
   - A pass gate of one pfet_01v8. At slow_cold pbias is 0.92 V and the pfet's threshold near 1 V, so pout was never refreshed and the tail carried 0.35 uA in place of 1.6 uA. A pfet_01v8_lvt pass leaked the lift into pbias at 85 C, where pout sits above VDD, and IBIAS drew up to 5 nA. The pass gate is now a pfet_01v8 beside an nfet_01v8_lvt.
   - A lift MIM of 3.5 or 3.8 um. The lift of about 0.4 V left the branch leaking 1 to 10 nA at 85 C, which raised the held gate by up to 0.3 V over the tracking pause.
   - A MIM from the inverse of the lift into IBIAS, to cancel the charge that the lift couples into it. The smallest plate (2 um, about 8 fF) put in twice the charge and pulled the held gate down by up to 0.3 V at slow_cold.
   - No hold capacitor beyond the mirror gates. On the extracted core the lift's charge raised the tail gate by 31 to 72 mV as TE fell, until EN fell, the gate drifted by up to 44 mV over the tracking pause at 85 C, and the tail current 10 ns into the first TE was 91.4 % of settled at slow_cold. An 8 um MIM gave 94.2 %.

   What remains: the lift couples charge through the output devices into the floating IBIAS as TE falls, and the tail gate sits up to 18 mV high at 85 C until EN falls, while the latch decides. The lowering at the next TE takes the same charge back. Over the tracking pause the held gate moves by -3 to +9 mV (``preamp_off.hold_drift_mv``).

Uncharged tail gate after a supply ramp
   With the output branch gated, a supply ramp left IBIAS near 0 V until the first TE, because the lift MIM and the output gates follow VDD up and keep the branch off. The first conversion's windows then charged the 0.37 pF node by about 70 mV each, and its trials decided in up to 69 ns at slow_cold against the 5 ns of ``decision_levels`` (``signoff sim signoff/goldcrest.toml levels --corner slow_cold``, extracted core). An nfet_01v8_lvt now joins pout to pbias while the start-up kick is high, so the branch charges IBIAS towards VDD during the ramp and stops there, and the first TE's bias diode brings it down within a few ns. The same run then gave 4.52 ns, at a trial of a later conversion. Benches that start from an operating point at full supply need no such help, because there pout and IBIAS float to 0 V and VDD.

Tail current read on the extracted core
   The extracted tail devices have no names. Reading the tail as the core's ground current less IBIAS gave 88.8 % at slow_cold, because the preamplifier's outputs fall during the first 20 ns of the window and their capacitance to ground returns current through the same pin. Trapezoidal integration also made the sensed currents ring from step to step. The bench now drives four copies of a tail unit from a unity copy of IBIAS, with Gear integration, and averages from 9.5 to 10.5 ns.

Model of errors and noise
------------------------

The model (``model/``, run by the ``model`` bench of ``signoff/goldcrest.toml``) converts in discrete time. Its parameters come from short runs at the corner on the same netlists: the MIM units' capacitance and the kit's matching coefficient, the DAC's steps, its reach and the held input against the source on the analog top with TE low, the comparator's noise from the noise bench, and its memory and offset from ``benches/history_fit.sp``. The bridge's ratio and every unit's mismatch draw come from the cdac netlist's capacitances. The bench also converts the eight DC levels on the transistors (nine conversions of the levels deck) and compares codes. The notes below give model figures, and transistor figures with the extracted comparator core.

The memory fit bisects the trip point to 12 steps with ngspice's reltol at 1e-6, after a ±100 mV level that ends 10 to 50 ns before the strobe with TE held high, and 12 and 20 ns before it with a 30 ns window. Points whose trip point lies beyond ±50 mV are printed but left out of the fit, because the input pair is out of its linear range there and a single time constant cannot follow it.

Missing code at 511 from the DAC bench's steps
   The first model took the nine steps of the DAC bench, which holds TE high (extracted core as load). The first step came out 1.7 mV short of binary at tt, so the model showed code 511 missing, a DNL of -1, 56.2 dB of SNDR and an agreement of 1 LSB at tt (``signoff sim`` of the model bench at tt), and 2 LSB at fast_hot. With TE low the same bench gives a first step within 0.1 mV of binary. The pair's gate charge moves as the residue leaves balance, but every decision near a code transition is taken with the residue near zero, so that charge returns. The model now takes its steps from the capacitor network, with the rest of TOP fitted to the measured reach. Recomputed from the same runs' files with the network fitted to that bench's reach, the agreement was 0 LSB and the SNDR 60.3 dB at tt, and 1 LSB and 59.7 dB at fast_hot. The reach is now taken with TE low as well, so that the pair's gate charge is the same at every step.

Agreement of 2 LSB from the DAC bench's wire loads
   With the reach from the DAC bench held at TE low, the agreement read 2 LSB at slow_cold (57 against 58 at the lowest level, 969 against 967 at the highest), the transistors' codes spreading about 0.3 % wider. A static transistor run of the sampled +876 mV level (extracted core as load, slow_cold), with the bottom plates set to the path of code 969, left a residue of -2.0 mV before the decision of bit 3, which the comparator's +1.0 mV offset does not cancel, so that run also pointed to a smaller reach. The DAC bench loads each top plate with 5 fF of wire, and the analog top with 10 fF, which lowers the reach by about 0.4 %. The model now measures its steps, its reach and the held input on the analog top itself (``benches/model_dac.sp``), with TE low, and the agreement reads 1 LSB at tt, slow_cold and fast_hot (``signoff sim`` of the model bench at each corner). The held input is 0.998 to 0.994 of the source over the corners, which the model applies as well.

Undecided trials in the memory fit at slow_cold
   The memory fit first read each decision 6 ns after the strobe and started at 5 ns before it. At slow_cold the latch had not decided some trials near balance by then, and the trip point 5 ns after a +100 mV level lay beyond the bracket of ±0.4 V (``signoff sim`` of the model bench at slow_cold, extracted core). The fit now reads the decision 19 ns after the strobe and starts at 10 ns. The model bench prints the slowest STROBE-to-VALID time of its fit and levels runs, which read 6.20 ns at slow_cold in a later ``signoff sim`` run, from a fit trial that the bisection left a few microvolts from balance. No row limits that figure, as none limits the history bench's own.

Missing d_cosim library passed without an error
   The model bench first included the levels deck's own include files by path, and ngspice does not expand ``$ROOT`` inside them. d_cosim then failed to load the SAR control, ngspice went on with its outputs at 0 and exited with status 0, and the run only failed later for want of codes. The bench now copies each include with ``$ROOT`` expanded, and fails a run whose log says that a library could not be opened or loaded.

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

DATA loaded the first conversion after reset
   The first conversion after reset raises no DONE, because its tracking may start from an uncharged boost capacitor, but DATA still loaded its code at the next cycle 0. A reader that polls DATA saw that code for a whole conversion. DATA's clock gate now opens only once DONE's has passed the first conversion, so DATA reads 0 until the second conversion completes. The logic bench checks this. On a scratch copy with the old gate enable restored, it reported 24288 failures (Verilator, RTL).

TE fell 1.06 ns before STROBE after the stock clock tree
   With the flow's default clock tree, latency balancing put eight clkbuf_16 delay buffers in front of STROBE's clock gate, and TE fell 1.06 ns before STROBE rose at sar_ctrl's ports at the slow timing corner (0.38 ns at the fast one), beyond the 0.5 ns that the core tolerates (OpenSTA on the routed netlist, flow bench run before the change). The tree is now built from clkbuf_4 without latency balancing (``flow/config.mk``), and hold repair added one buffer for the skew to the gated registers. In the CI run of af200f5 the gap reads 0.11 ns and 0.03 ns (OpenSTA on the routed netlist).

Logic power on the routed netlist
   With its clock tree, port buffers and routed wire loads, sar_ctrl draws 6.78 uW at tt (power bench in the CI run of af200f5, routed logic and extracted core on transistors), against 3.85 uW on the synthesized netlist (CI run of 88dd4a4) and the plan's 6 uW budget. The whole circuit draws 11.95 uW, within 20 uW and the 12 uW stretch row. The flow puts a delay cell (clkdlybuf4s15_1) on every port, TE and STROBE included, which is a likely place to save power that was not tried.

TE-to-STROBE gap taken at the ports
   The flow bench times TE falling against STROBE rising at sar_ctrl's own ports, from the same rising edge of CLK, not at the comparator's pins. The buffers of the analog top between the two are not in that figure. The power bench therefore also prints the largest time by which TE falls ahead of STROBE at the comparator's pins over its 40 strobes (``power.te_strobe_gap_pins_ns``, tt only), which reads 0.00 ns in the power run named below, where TE falls 0 to 10 ps after STROBE rises at every strobe.

Removal check against a suppressed SAR clock edge
   ``armed`` releases the SAR register's clear at the falling edge of cycle 13, and OpenSTA held that release against a SAR clock edge at the same instant. The clock gate suppresses that edge, but hold repair inserted a delay cell (dlygate4sd3_1) for it, and that path set the hold slack of 0.18 ns at the fast corner (OpenSTA on the routed netlist of ba388eb). The constraints now leave out the removal check from ``armed`` to the asynchronous pins and keep its recovery check against the next edge (``flow/constraint.sdc``). No delay cell is left in the routed netlist, and the worst hold path at the fast corner is now the synchronizer's, from flop to flop, with 0.23 ns (``signoff sim`` of the flow bench on commit 1bf3681).

Power averaged over the first conversions after release
   The power bench averaged the first and second conversions after release. The first loads no DATA, because DATA skips it, so the two windows differed in the logic's work, and the bench printed their difference without holding it. It also left out the charge that the bench's CLK source delivers into the CLK pin, and its near-Nyquist sine made the reference's charge differ from one conversion to the next. The bench now drives a sine at the sample rate, so that every conversion tracks the same swing and samples the same point (+0.472 V, which converts to 758), and averages two conversions that start a quarter period after the first DATA load and each hold one load. The post script fails the run if any part's energy changes by more than 1 % from one window to the next, and prints each part, the clock input among them. The CLK source's net power is near zero (0.010 uW in a scratch transistor run of the routed logic alone), because a source with finite edges gets back on each fall what it gave on each rise. The clock input is counted as the charge that the source delivers into the pin while it rises, at the clock's high level, which is what a clock driver draws from its own supply. Note that DATA then loads the same code at every conversion, so its outputs do not toggle, which a changing input would add (ten flops and their wires, a few nW).

   With the logic of the next note, the power bench on commit 5903de3 (``signoff sim signoff/goldcrest.toml power --corner tt``, routed logic and extracted core on transistors) gives the parts below, and every part's energy closes within 0.17 % from the first window to the second. The input sources give 0.082 uW apart. The same bench on the design before this change (commit ba388eb, in a copy of that tree) gives 12.16 uW, with 6.84 uW in the logic and 0.121 uW at the CLK input, which misses the 12 uW stretch row. The run took 23 minutes of one core, where the CI run of 17b0cdb gives 19.9 minutes for the earlier bench of three conversions.

   .. list-table::
      :header-rows: 1

      * - part
        - power (uW)
      * - Sampling switches
        - 0.267
      * - DAC drivers
        - 0.060
      * - Comparator, less the preamplifier
        - 1.197
      * - Bias
        - 2.190
      * - Preamplifier
        - 1.182
      * - Reference
        - 0.302
      * - Logic, with the output buffers of the analog top
        - 4.474
      * - CLK input
        - 0.043
      * - Total
        - 9.715

Logic power with each decision pair clocked at its own trial
   The 19 SAR flops were clocked at every trial, the free clock ran 13 sinks through three clkbuf_4, and every port had a delay cell as its buffer. The attempts below were made in turn. Each figure marked OpenSTA is ``report_power`` on the routed netlist at the tt Liberty, with activity from an Icarus run of the routed gates over the same two conversions as the power bench. Each figure marked transistors is a transistor run of the routed sar_ctrl alone at tt with the power bench's clock, reset and windows, and with CMP toggling at every strobe, which is more often than the comparator does. These were scratch runs on this change's intermediate versions and are not kept in the project. OpenSTA reads about 1.5 times the transistor figure, and its ranking of small changes was often wrong.

   - The design before the change: 10.29 uW in OpenSTA and 6.73 uW on transistors.
   - Each decision pair and bit 0 behind its own clock gate, hung off the SAR clock, with the enable muxes gone, DATA's gate hung off DONE's, and the removal check above left out: 9.53 uW in OpenSTA. The stock clock tree gave every gated net its own three clkbuf_4, 41 in all.
   - The same with clkbuf_1 in the tree and no dummy loads: 9.00 uW, with 11 delay cells added by hold repair.
   - The tree built on CLK alone (``-clk_nets CLK``), which leaves each gated net on its gate's own output: 7.85 uW.
   - buf_1 port buffers in place of the delay cells: 7.57 uW in OpenSTA and 5.11 uW on transistors.
   - The synchronizer and the counter's upper four bits behind a gate that is open only as an odd count ends, because they change only then: 7.17 uW in OpenSTA and 5.06 uW on transistors. In the power bench the logic drew 5.23 uW and the whole circuit 10.52 uW (``signoff sim`` of the power bench on that version, tt). With each cell on its own supply in the same transistor run, the combinational cells drew 1.40 uW, about a third of it in the counter's half adders, which the lowest bit toggled at every cycle. The counter, synchronizer, SAMPLE and armed flops drew 1.02 uW, the five gates on the free clock 0.90 uW, the clock tree 0.66 uW, the eleven gates under the SAR and DONE clocks 0.39 uW, the SAR flops 0.32 uW, the port buffers 0.30 uW and the DATA and DONE flops 0.09 uW.
   - STROBE's gate shared with the SAR clock, which saves one gate on the free clock: 6.92 uW in OpenSTA, but the pair gates' load delayed STROBE's rise by 0.9 ns, and TE fell 1.05 ns ahead of STROBE at the slow timing corner against 0.5 ns (0.31 ns at the fast one). This was not kept.
   - DONE's gate hung off the odd gate, with the counter's upper bits counting on their own: 7.24 uW in OpenSTA, with a hold delay cell on the lowest counter bit, which toggles at every cycle. The upper bits counting on their own alone gave 7.75 uW with two such cells, which served the pair gates' enables, decoded from the count, against the SAR clock. Neither was kept.
   - The pair gates' enables taken from the SAR register in place of the count, so that they change only at falling edges, half a period from the SAR clock's rise: 6.95 uW in OpenSTA and 5.06 uW on transistors, with no delay cell.
   - With that, the counter's upper bits counting on their own again: 6.88 uW in OpenSTA and 4.73 uW on transistors, with no delay cell.
   - One clkbuf_1 in the RTL as the clock's root, kept from the flow's buffer removal by a placement hook, so that the tree on CLK has one sink and adds nothing: 6.66 uW in OpenSTA and 4.57 uW on transistors, and the CLK input fell from 0.086 uW to 0.032 uW.
   - Buffers on the inputs only: 6.41 uW in OpenSTA and 4.45 uW on transistors. This is the design kept.

   In the power bench the kept design draws 4.47 uW in the logic, with the output buffers of the analog top, and 0.043 uW at the CLK input (power bench on commit 5903de3, routed logic and extracted core on transistors, tt).
