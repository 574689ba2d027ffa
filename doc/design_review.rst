Design review
=============

The plan of goldcrest-sar was read before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand calculation and reported only faults that they could show with a failing case, so the figures in the failing cases are hand calculations, not simulations. A second reading of the corrected plan added R1 and R2. A review of the first whole circuit on transistors added R3 to R10, each with its failing case from a simulation, and a review of its power figure added R13. The table keeps each fault, the fix that the plan now carries, and the test or run that covers it. Where the covering part is not built yet, its key on the pending list (``signoff/pending``) is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Top-plate sampling passes the input at gain 1 but scales every DAC step by C_T/(C_T + C_p). With 2 x 2 um units the reach at fast_hot is 0.939 V, below the 0.944 V crest of the -0.5 dBFS test sine, so crest samples clip.
     - serious
     - 3 x 3 um units (C_T about 1.27 pF at tt), C_p budget of 30 fF per side, reach of at least ±0.965 V, codes that clip to 0 or 1023 without wrapping.
     - ``dac`` bench prints the reach at every corner (row ``dac_reach``). The ``sine`` bench has a sample near each crest. The ``levels`` bench converts ±1.05 V and requires 0 and 1023 (row ``overrange``). The ``model`` bench prints the reach with TE low at every corner (``model.reach_v``) and its raw gain error, and converts the sine up to its crests.
   * - D2
     - Diode loads of pfet_01v8 put the preamplifier output common mode near 0.4 V at slow_cold, which leaves an NMOS latch pair below threshold and caps the gain near 2.
     - serious
     - pfet_01v8_lvt diode loads and a StrongARM latch with a pfet_01v8_lvt input pair.
     - ``preamp`` bench prints gain and output common mode at every corner (rows ``preamp_gain``, ``preamp_cm``). ``latch`` bench prints the decision time at that common mode (row ``latch_decision``). ``levels`` runs at slow_cold.
   * - D3
     - A pfet_01v8 pull-up to VREF has 1.0 V of gate drive against a threshold near 0.99 V at slow_cold, so the weight-8 half settles in about 0.7 us and bit 8 flips.
     - serious
     - pfet_01v8_lvt pull-ups sized for 0.25 LSB settling of the largest half within 20 ns at slow_cold.
     - ``dac_settle`` bench (row ``dac_settling``). ``levels`` runs at slow_cold.
   * - D4
     - Flops on a free 4.8 MHz clock cost about 0.22 uW each, so a registered design with registered DAC controls passes 20 uW. A synthesized netlist also misses the clock tree.
     - serious
     - Clock gating with sky130_fd_sc_hd__dlclkp, DAC controls decoded from single flops, a 6 uW budget for the logic, and the routed netlist in the power bench once the flow exists.
     - ``power`` bench prints the logic's own supply power (``power.logic_uw``). It simulates the routed netlist with its clock tree and wire loads. The ``logic`` bench fails on a DAC control that moves away from a falling edge, or twice after one edge, on the RTL in Verilator and on the RTL and the gate netlist in Icarus (row ``logic_bench``).
   * - D5
     - The counter resets to cycle 0 with SAMPLE high, so the boost capacitor is never charged before the first tracking phase and the first code is near 512 whatever the input.
     - serious
     - SAMPLE low while RST_N is low, and no DONE for the first conversion after reset.
     - The ``levels`` bench starts from a 1 us supply ramp with RST_N low, and requires the first DONE's code to equal a later conversion of the same level within 1 LSB (row ``powerup_code``). The ``logic`` bench checks SAMPLE, TE, STROBE and DONE low in reset and no DONE for the first conversion after release, with reset asserted in every one of the 24 cycles (row ``logic_bench``), and counts unknown outputs after reset on the RTL and the gate netlist (row ``logic_reset``).
   * - D6
     - DATA and DONE change on the same edge, so a reader clocked on DONE captures a mix of codes, and a one-cycle DONE is missed by a slow poller.
     - moderate
     - DATA loads at the rising edge of cycle 0, and DONE is high from the falling edge of cycle 0 to the falling edge of cycle 12.
     - The whole-circuit benches read DATA at each DONE. The ``logic`` bench checks that DATA is stable from 100 ns before DONE rises until DONE falls, that DATA loads at the rising edge of cycle 0, and that DONE is high for exactly 12 cycles (row ``logic_bench``).
   * - D7
     - The sinc window over te reads the preamplifier's own noise low by 2.5 to 3.6 times, because the preamplifier settles in a few ns.
     - moderate
     - The noise row keeps the specification's method, and the model uses the larger of the two estimates.
     - ``noise`` bench prints both estimates (``noise.input_mv_rms`` and ``noise.preamp_response_mv_rms``). The ``model`` bench runs the noise bench at its corner and takes the larger (``model.comparator_noise_mv``).
   * - D8
     - A square bridge plate does not track the units between capacitor corners (0.35 LSB of DNL at every 16th code), and the bootstrap's rule on terminal voltages was stated for gate to bulk, which the design breaks.
     - moderate
     - A narrow rectangular bridge whose area-to-perimeter ratio tracks the unit's, and the rule restated as gate to channel and drain to source.
     - ``dac`` bench prints the LSB-array weight against its ideal at every corner (row ``dac_lsb_weight``). ``bootstrap`` bench prints the worst gate-to-channel and drain-to-source voltages (row ``bootstrap_stress``).
   * - D9
     - The bench list needs about 143 whole-circuit conversions per CI run, which cannot be shown to fit 30 minutes.
     - moderate
     - One whole-circuit conversion is timed first and the benches are sized from it.
     - The time of one conversion and of the CI run are given in the README's results section.
   * - R1
     - TE and STROBE come from separate gates on opposite clock phases, so TE may fall before STROBE rises. In the gap EN is low, the preamplifier's outputs are shorted just before the latch decides, and its noise and offset reach the input almost undivided.
     - serious
     - The comparator core stretches TE's falling edge inside the core, so a stated skew of TE falling before STROBE rising leaves no gap in EN.
     - ``history`` bench prints the shift with TE falling 0.5 ns early (``history.shift_skew_mv``). The ``flow`` bench times TE falling against STROBE rising on the routed netlist at the slow and fast timing corners (rows ``te_strobe_gap_slow`` and ``te_strobe_gap_fast``).
   * - R2
     - When the start-up circuit is too weak, the beta multiplier stays at zero current, and 90 % of the "final" current is 90 % of leakage, reached during the ramp, so the start-up row passes with a dead bias.
     - serious
     - The ``startup`` bench takes the final current from a separately solved live operating point of the same corner and sample, and fails unless the ramped current settles within 3 % of it.
     - ``startup`` bench at every corner and over 5 mismatch samples.
   * - R3
     - The whole-circuit runs let ngspice take 5 ns steps, which do not regenerate a StrongARM decision near balance. In the power run at tt one strobe held both latch outputs near 0.76 V for 93 ns and drew 5.05 pJ, and a stall that outlasts the strobe registers the previous decision.
     - serious
     - Every whole-circuit deck holds a burst of breakpoints every 200 ps for 6 ns after each strobe's clock edge, and prints its slowest time from STROBE rising to VALID rising.
     - Rows ``decision_sine``, ``decision_levels``, ``decision_levels_mismatch`` and ``decision_power`` (5 ns at most). Post-script tests with a missing VALID and a VALID after the next strobe.
   * - R4
     - ``armed`` cleared the SAR register asynchronously at the rising edge of cycle 0, the edge at which DATA loads it through its gated clock. On the synthesized netlist at fast_hot 0.19 ns of hold margin remained, and 0.42 ns more insertion delay on DATA's clock loads 0 for every bit.
     - moderate
     - ``armed`` is a falling-edge flop, set in cycle 13 and cleared in cycle 0, so the register clears half a period after DATA has loaded it and the idle count held in reset never arms it.
     - The Icarus testbench on the RTL and on the gate netlist (``make test``), which checks every code and the DAC start state in cycle 1. The ``logic`` bench, with the planted fault ``armed_on_rising_edge`` that brings the race back. The ``flow`` bench times DATA's capture against the clear on the routed netlist (rows ``clear_hold_slow`` and ``clear_hold_fast``).
   * - R5
     - At fast_hot the bootstrap's worst terminal voltage reached 2.057 V in edge bumps of tens of ps on SAMPLED and GATELOW, above the kit's 1.95 V rating for 1.8 V devices, which the bench's rule of VDD + 0.1 V allowed.
     - minor
     - The rule stays VDD + 0.1 V gate to channel and drain to source, because the supply range alone already puts up to 1.98 V across every 1.8 V gate in the converter and its logic. On the bootstrap bench, whose top plates sit on a fixed load, the switch keeps every terminal within 0.11 mV of VDD between edges and its bumps at most 54 mV above it (2.033 V at fast_hot). In the converter the DAC's return to its start state at the falling edge of cycle 0, with the switches on, takes XMSWITCH's gate-to-drain voltage beyond VDD + 0.1 V once a conversion, which fails this rule.
     - ``bootstrap`` bench (row ``bootstrap_stress``), which also prints ``steady_beyond_vdd_v``, ``bump_beyond_vdd_v`` and ``bump_half_width_ps`` at every corner. The converter's case has no bench yet (``bootstrap_stress_converter`` on the pending list).
   * - R6
     - The comparator benches were fed an ideal 0.5 uA at every corner, while the bias cell gives about 0.27 uA at slow_cold once the resistor's temperature coefficient, which ngspice drops for res_xhigh_po, is put back. The preamplifier gain then fell to 4.24 at slow_cold and 4.20 at sf, -40 C, 1.62 V, against a minimum of 4.
     - serious
     - The bias cell restores the coefficient in simulation (each resistor segment's body at its 125 C value plus a series part for the rest), every comparator bench is fed by the bias cell and prints the current it gets, and the preamplifier's cross-coupled load units are 0.46 um wide in place of 0.42 um.
     - Rows ``preamp_gain``, ``preamp_tau``, ``noise`` and the other comparator rows at every corner, ``preamp_gain_cold_high`` (slow transistors at 1.98 V), and ``preamp_gain`` in ``signoff/crossings.toml`` at sf_cold_low.
   * - R7
     - The latch's share of the noise row divided its balance-point noise by a fixed integration gain of 3.5. Derived from the latch input pair's gm/ID and threshold, the gain is 0.5 to 5 over the corners, and the row read 0.78 mV rms at fast_hot.
     - moderate
     - The noise bench derives the integration gain at each corner and prints it. The latch's input pair is 4 um wide and its cross-coupled devices doubled, which keeps the pair saturated at the clocked balance point at the low supply. On the drawn core the row still read 0.640 mV rms at fast_hot and 1.62 V, so the latch tail was narrowed to 1.25 um to lower the pair's current density.
     - ``noise`` bench at every corner, ``noise_fast_low`` and ``noise_slow_hot`` (supply and temperature crossings), and ``noise`` in ``signoff/crossings.toml``. The bench also prints the estimate that the model uses (``input_response_mv_rms``).
   * - R8
     - The three locked corners miss the crossings of the ranges. At fs, -40 C, 1.62 V the bootstrap's stress margin was -1.8 mV, at ss, 85 C, 1.62 V its Ron was 191 ohm against 200, and several comparator figures had little margin there.
     - serious
     - Every block bench was run at ten crossing corners (``make crossings``). The bootstrap divides each edge bump where it forms and has a larger boost capacitor and switch, and the comparator was resized as in R6 and R7. Cases that missed or nearly missed are kept as rows.
     - ``bootstrap_ron_hot``, ``preamp_gain_cold_high``, ``noise_fast_low`` and ``noise_slow_hot`` in ``signoff/goldcrest.toml``, and ``signoff/crossings.toml`` at sf_cold_low, fs_cold_low and ss_rc_low_hot.
   * - R9
     - The history bench ran 78 transients at three corners and ten mismatch samples, about 70 CPU minutes of each CI run.
     - moderate
     - Mismatch samples run only the nominal case, and each transient is 380 ns with a 0.1 ns largest step.
     - The CPU time of each bench is given in the README.
   * - R10
     - History and noise, the rows that show what enabling buys, were judged on the schematic with estimated wire loads.
     - serious
     - The comparator core is drawn by ``layout/comparator.py``, checked in its own configuration (``signoff/comparator.toml``: DRC in KLayout and Magic, LVS, and its decision time), and every bench that holds the comparator simulates its extracted netlist.
     - ``signoff/comparator.toml`` with the planted layout fault ``crossed_latch_gates``. ``history``, ``noise`` and every whole-circuit row on the extracted core.
   * - R11
     - XMB carried the bias cell's whole output at all times and only the tail switch was gated. Outside te the preamplifier's IBIAS pin drew 1.00, 0.85 and 1.20 uA at 85 C (tt, slow_cold, fast_hot), while the preamp_off row counted VDDP alone, so "no static current" was untrue for the preamplifier with its reference.
     - serious
     - The bias cell's output branch conducts only while TE is high: its gates are parted from pbias and lifted to about VDD by a MIM outside TE. XMB's diode connection opens on TE, and IBIAS holds the tail gate between windows. The preamp_off row counts VDDP and IBIAS.
     - ``preamp_off`` bench prints ``vddp_off_na``, ``ibias_off_na`` and their sum (row ``preamp_off``), the output branch's own current outside te (``bias_out_off_na``), and the tail current 10 ns into the next conversion's first te against its settled value (row ``tail_first_te``, 90 % to 150 % at every corner). The planted fault ``lift_cap_to_ground`` leaves the output on between windows, and the held gate then charges towards VDD, which ``tail_first_te`` catches.
   * - R12
     - With no mismatch the extracted core trips at -1.04 mV at tt, where the schematic core trips at -0.0003 mV. The latch's regeneration pairs sit side by side without dummies, the preamplifier's diode loads and cross-coupled loads are far from common-centroid, OUTP and OUTN reach equal capacitance only by compensation with unequal neighbours (CLKB among them), and the logic shares the tail mirror's VSS rung.
     - serious
     - Not fixed yet. The core is to be redrawn with every matched pair common-centroid with dummies, mirrored differential routes, EN, ENB and CLKB kept out from between them, and the logic on its own rung.
     - ``history`` bench prints the nominal trip point (row ``trip_point``, ±0.1 mV at every corner), which is unmet and on the pending list with ``core_redraw``, ``core_rc_run`` and ``core_antenna``.
   * - R13
     - The power bench averaged the first two conversions after release, of which the first loads no DATA, and left out the charge that the CLK source delivers into the CLK pin, so its 11.95 uW at tt had no margin against the 12 uW stretch row. Counted over two steady conversions with the CLK input, the same design draws 12.16 uW, 6.84 uW of it in the logic and 0.121 uW at the CLK input, and misses the stretch row. Its logic drew 6.78 uW, with the 19 SAR flops clocked at every trial, a clock tree of clkbuf_4 with dummy loads, a delay cell on every port, and a hold delay cell for a removal check of ``armed`` against a SAR clock edge that the gate suppresses.
     - serious
     - The bench averages two steady conversions after the first DATA load, with a sine at the sample rate, fails a run in which any part's energy changes by more than 1 % between them, and prints each part with the CLK input apart. Each SAR decision pair is clocked at its own trial by a gate enabled from the SAR register, the synchronizer and the counter's upper bits run behind a gate that opens only as odd counts end, one clkbuf_1 is the clock's root, and only the inputs have port buffers. The removal check is left out and its recovery check stays. The logic now draws 4.47 uW and the whole circuit 9.71 uW at tt.
     - ``power`` bench: rows ``power``, ``power_stretch``, ``power_total`` (10 uW at tt, every part counted) and ``decision_power``, with each part's closure (``power.closure_*_pct``) and TE against STROBE at the comparator's pins (``power.te_strobe_gap_pins_ns``) printed. Post-script tests for the parts, the closure, the TE lead and a missing load. ``flow`` bench rows, whose TE-to-STROBE gap is taken at sar_ctrl's ports.
   * - R14
     - The CI run of ba388eb took 181 CPU minutes, near the 120-minute limit on a 2-core machine, and one history test failed now and then with no failed_checks line.
     - moderate
     - Not fixed yet.
     - ``ci_cost``, ``history_test_flaky`` and ``sine_progress`` on the pending list.
