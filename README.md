# goldcrest-sar

goldcrest-sar is a 10-bit, 200 kS/s differential SAR ADC on SKY130 for the sensor inputs of a low-power microcontroller. It converts a ±1.0 V differential input around 0.9 V, driven through 1 kΩ, against a 1.0 V reference, from a 4.8 MHz clock, in 24 cycles a conversion. Every analog block is hand-written SPICE on the kit's transistors, and the SAR control is synthesisable SystemVerilog for sky130_fd_sc_hd.

The comparator uses front-end enabling. The preamplifier is powered only during te, the clock's low half before each strobe, and its outputs are shorted while it is off, so it carries no memory of earlier bit trials into the next decision. Its bias is gated with it. The bias cell's output branch conducts only while TE is high, and between windows the preamplifier's tail gate holds its voltage on its own capacitance, so neither the preamplifier nor the bias output draws static current outside te. The bias cell's own two branches (about 0.5 uA at tt) stay on.

## Block diagram

```
 INP --1k--+--[bootstrap]--+-- TOPP --+------------------+
           |               |  cdac P  |   comparator     |        +----------+
 (bench)   |            BOT[..] <-drv-+  preamp -> latch +--CMP-->| sar_ctrl |--> DATA[9:0], DONE
 INN --1k--+--[bootstrap]--+-- TOPN --+  (enabled, TE)   |        |  (hd std |
                           |  cdac N  |                  |<--TE---|  cells)  |<-- CLK 4.8 MHz
                        BOT[..] <-drv-+------------------+<-STRB--|          |<-- RST_N
                                          ^ IBIAS                 +----------+
                                       [bias] beta multiplier + start-up
 VREF 1.0 V (bench, 100 ohm) feeds the DAC drivers only.
```

The input is sampled on the DAC top plates. Bit 9 is decided on the sampled input itself, and each later decision moves one binary weight on both sides in opposite directions, so the comparator's input common mode stays at the input's. Each DAC weight is two equal halves whose bottom plates start on VREF and on VSS, and the LSB weights sit behind a bridge capacitor.

## Results

The figures below come from one run of `.ci/run` on commit 0bdf84d in a fresh clone with an empty HOME (`make test`, then `signoff run` of signoff/comparator.toml, signoff/crossings.toml and signoff/goldcrest.toml). It took 42 min 42 s on 8 cores and 188 CPU minutes, and exited 0. signoff/comparator.toml and signoff/crossings.toml ended SIGNOFF PASS. signoff/goldcrest.toml ended SIGNOFF OPEN: it missed only the new trip-point row, which is on the pending list because the comparator core has not been redrawn yet, and its four planted faults took 502 s. The comparator core (preamplifier, latch, enable gate, TE-stretch capacitor and the bias diode's switch) is drawn by `make layout` and simulated from its extracted netlist with coupling capacitances (parasitics "c"). Every other analog block is the schematic with junction areas and estimated wire loads, on the kit's device models, and the power bench runs the routed sar_ctrl on the kit's transistors. signoff labels these rows "schematic" because the top level is a schematic netlist, while each run's netlist holds the extracted core. Rows marked "model" come from the Python model, which the model bench characterises at each corner from the same netlists.

| figure | limit | source | tt | slow_cold | fast_hot | mismatch at tt |
|---|---|---|---|---|---|---|
| sine: worst code error against a sine fit (LSB) | 1.5 at tt | extracted core | 0.430 | | | |
| power: total, two steady conversions, every part counted (uW) | 10 (specification: 20, stretch 12) at tt | extracted core, routed logic | 8.98 | | | |
| power: logic with its clock tree and the analog top's buffers, CLK input (uW) | | routed logic | 4.53, 0.043 | | | |
| power: bias, preamplifier, rest of the comparator, reference, switches, DAC drivers (uW) | | extracted core | 1.43, 1.13, 1.21, 0.30, 0.27, 0.06 | | | |
| bias cell's mean current over a conversion (uA) | printed | schematic | 0.797 | | | |
| eight DC levels after an end-point fit (LSB) | 1.5 | extracted core | 0.714 | 0.571 | 0.571 | 0.857 worst of 5 |
| ±1.05 V give 0 and 1023 (codes off) | 0 | extracted core | 0 | 0 | 0 | |
| first DONE after power-up against the same level later (LSB) | 1 | extracted core | 0 | 0 | 0 | |
| slowest STROBE-to-VALID time, sine, levels and power runs (ns) | 5 | extracted core | 2.51, 2.58, 2.29 | 4.52 (levels) | 1.93 (levels) | 3.08 worst of 5 |
| slowest STROBE-to-VALID time of the model's memory fit and levels runs (ns) | printed | extracted core | 3.56 | 5.90 | 2.99 | |
| model against transistors, eight DC levels (LSB) | 1 | model | 0 | 1 | 1 | |
| SNDR, -0.5 dBFS at 99.95 kHz, worst of 10 seeds (dB) | 56 (stretch 59) | model | 60.41 | 60.28 | 59.68 | |
| ENOB (bits), SFDR (dB) | | model | 9.74, 78.0 | 9.72, 80.2 | 9.62, 82.9 | |
| INL, DNL, largest magnitude (LSB) | | model | 0.158, 0.284 | 0.111, 0.108 | 0.165, 0.235 | |
| raw offset (mV), raw gain error (%) | | model | 1.41, 2.02 | 1.38, 1.78 | 1.44, 1.91 | |
| comparator memory: tau (ns), C, fit residual (%) | printed | model | 6.74, 1.10, 21 | 12.50, 0.69, 52 | 5.17, 0.91, 6 | |
| history shift of the model at the real te (mV) | printed | model | 7e-6 | 2.9e-3 | 7e-8 | |
| history shift, ±100 mV preceding trial (mV) | 0.5 | extracted core | 0.005 | 0.000 | 0.005 | 0.005 worst of 10 |
| history shift, TE falling 0.5 ns before STROBE (mV) | 0.5 | extracted core | 0.000 | 0.000 | 0.005 | |
| nominal trip point of the drawn core (mV) | ±0.1, not met | extracted core | -1.404 | -1.455 | -1.443 | |
| comparator input noise, sinc window of te (mV rms) | 0.6 | extracted core | 0.139 | 0.180 | 0.263 | |
| comparator noise that the model uses (mV rms) | printed | extracted core | 0.292 | 0.308 | 0.373 | |
| comparator noise at fast_hot, 1.62 V and at slow_cold, 85 C (mV rms) | 0.6 | extracted core | | 0.296 (85 C) | 0.504 (1.62 V) | |
| preamplifier off current at 85 C, VDDP and IBIAS (nA) | 10 | extracted core | 0.67 + 0.03 | 0.74 + 0.02 | 0.26 + 0.10 | |
| bias output branch outside te at 85 C (nA) | printed | schematic | 0.125 | 0.065 | 0.380 | |
| tail current 10 ns into a conversion's first te (% of settled) | 90 to 150 | extracted core | 97.7 | 95.9 | 101.5 | |
| held tail gate, drift over the tracking pause at 85 C (mV) | printed | extracted core | 7.4 | 5.4 | 9.4 | |
| bias start-up, 90 % of the live current (us) | 5 | extracted core as load | 0.535 | 0.613 | 0.488 | 0.543 worst of 5 |
| bias loop gain | below 1 | extracted core as load | 0.318 | 0.328 | 0.312 | |
| preamplifier gain | 4 to 8 | extracted core | 6.08 | 4.91 (5.01 at 1.98 V) | 7.03 | |
| preamplifier output common mode (V) | at least 0.65 | extracted core | 1.106 | 0.799 | 1.376 | |
| preamplifier time constant (ns) | 8 | extracted core | 6.10 | 7.02 | 5.16 | |
| latch decision, 1 mV about the core's own trip point (ns) | 5 | extracted core | 2.61 | 3.98 | 2.08 | |
| DAC reach (V) | at least 0.965 | extracted core as load | 0.981 | 0.983 | 0.977 | |
| LSB-array weight error (%) | ±0.5 | extracted core as load | -0.006 | +0.007 | -0.141 | |
| largest half settling to 0.25 LSB (ns) | 20 | extracted core as load | 3.75 | 7.29 | 2.47 | |
| bootstrap Ron, 0.4 V to 1.4 V (ohm) | 200 | extracted core as load | 110.3 | 123.3 (172.1 at 85 C) | 116.0 | |
| bootstrap stress margin below VDD + 0.1 V, switch pair on a fixed top-plate load (V). Not met in the converter, where the DAC's return to its start state at the falling edge of cycle 0, with the switches on, drives XMSWITCH's gate-to-drain voltage beyond VDD + 0.1 V once a conversion | at least 0 | extracted core as load | 0.049 | 0.052 | 0.047 | |
| bootstrap hold feedthrough (LSB) | 0.1 | extracted core as load | 0.0041 | 0.0041 | 0.0051 | |

The logic and the flow run once, with no analog corner. The logic bench (4002 conversions, 1,979,870 checks in Verilator, and the Icarus reset test on the RTL and its gates) found 0 failures and 0 unknown outputs. Each SAR decision pair is clocked only at its own trial, and the free clock drives one buffer. The stock OpenROAD flow placed and routed sar_ctrl in 130 cells (1703 um² in a 5675 um² core) with 0 routing and antenna violations. OpenSTA on the routed design with a 5 % derate gives setup slack of 2.03 ns and 3.99 ns and hold slack of 0.75 ns and 0.23 ns at the flow's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners. There, TE falls 0.10 ns and 0.04 ns before STROBE rises at sar_ctrl's ports (limit 0.5 ns), and DATA captures the SAR register 104 ns before its clear. At the comparator's pins in the power run at tt, TE falls 0.02 ns after STROBE rises at the latest strobe. The planted faults `startup_cap_to_ground`, `lift_cap_to_ground`, `armed_on_rising_edge` and `bridge_without_self_load` were each caught by their rows in that run, and `crossed_latch_gates` by LVS in signoff/comparator.toml.

Each ngspice run uses one core. The bench costs of the earlier run on 17b0cdb (175 CPU minutes in all) were 36.5 min for levels, 28.1 min for history, 19.9 min for power, 18.1 min for the model and 6.3 min for sine. This change adds the preamp_off bench at the three plain corners, the fault `lift_cap_to_ground` and about 3 minutes of power bench, and this run took 188 CPU minutes, above the 150 CPU-minute aim, which stands on the pending list (`ci_cost`).

The drawn core (signoff/comparator.toml, same run) has zero DRC errors in KLayout and Magic, matches its schematic in LVS, and decides its two core_decision inputs within 5 ns. The block benches at the crossing corners in signoff/crossings.toml all passed in that run. `make crossings` and `make mismatch` were last run on commit 8c37c05, before the bias output was gated, and were not run again. doc/design_notes.rst lists those runs and the model's own trials.

The history shift stays at the bisection's resolution (4.9 uV), even with TE held high. The model's fit puts the preamplifier's memory at a time constant of 5 to 11 ns, so the 104 ns window leaves at most 1.4 uV of history at slow_cold. In this design, enabling mainly buys a preamplifier with no static current.

The datasheet, doc/datasheet.rst, gives the integrator's view, with tables and plots that `make datasheet` wrote from this run.

![The drawn comparator core](doc/comparator_layout.png)

## Getting started

Two commands on a fresh machine with the tools below do all the set-up:

| command | what it does |
|---|---|
| `make sine` | builds the logic, runs the whole converter at tt on a near-Nyquist -0.5 dBFS sine for 16 conversions, and prints each code with its error against a sine fit |
| `make test` | builds everything from source, the routed sar_ctrl included, and passes the tests: measurement code (pytest), and the Icarus testbench of sar_ctrl on the RTL, the synthesized netlist and the routed netlist |
| `make flow` | places and routes sar_ctrl with the stock OpenROAD flow and writes its SPICE netlist with wire loads, in build/flow |
| `make logic` | runs the logic bench: the Verilator testbench of sar_ctrl over 4000 conversions, and the Icarus reset test on the RTL and on its gates |
| `make layout` | draws the comparator core to build/layout/comparator.gds |
| `make crossings` | runs every block bench at the ten crossing corners, outside CI |
| `make mismatch` | runs the levels and history mismatch samples at slow_cold and fast_hot, outside CI |
| `make datasheet` | writes the datasheet's tables and plots in doc/datasheet/ from the sign-off run in `SIGNOFF_RUN` (default build/signoff) |

The project needs ngspice 45 with d_cosim, Verilator, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, the SKY130 kit under `PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`. `make setup` makes its own Python environment in `build/venv` with NumPy, pytest, Matplotlib and gdstk.

## Sign-off

The project is judged by `signoff`, a sign-off tool that it needs and does not contain. `make signoff` runs `signoff run signoff/goldcrest.toml`, which simulates every bench at the corners tt, slow_cold and fast_hot and in fixed-seed mismatch samples, and holds each figure to the specification's locked limits (`signoff/goldcrest.limits.toml`) and to the project's own block rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints. That list holds every row not met yet and every part not built yet.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | in | differential input, 0.4 V to 1.4 V each around 0.9 V |
| VREF | in | 1.0 V reference, charging the DAC bottom plates only |
| CLK | in | 4.8 MHz clock, 50 % duty |
| RST_N | in | asynchronous reset, released through a two-flop synchronizer |
| DATA[9:0] | out | offset-binary code, 0 at -1.0 V and 1023 near +1.0 V |
| DONE | out | high for 12 cycles after DATA loads, never for the first conversion after reset |
| VDD, VDDP, VSS | supply | 1.62 V to 1.98 V. VDDP feeds the preamplifier alone |

DATA loads at the rising edge of cycle 0 and holds for the whole next conversion. DONE rises at the falling edge of cycle 0 and falls at the falling edge of cycle 12, so you can capture DATA on DONE's rising edge or poll DONE. DATA reads 0 from reset until the second conversion after reset completes, when DONE first rises. Hold RST_N low for at least one clock period, because the clock gates' latches have no reset.

## Repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bootstrap, cdac, preamp, latch, comparator, bias, and the top netlist goldcrest_sar |
| rtl/ | sar_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts, the model's and the logic's command benches, and the gm/ID sweep (`make gmid`) |
| model/ | the Python model of errors and noise |
| flow/ | the OpenROAD flow's configuration, constraints and scripts, and the flow bench |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurement code and the model, the logic testbenches, the planted faults, and test inputs in cases/ |
| scripts/ | the routed netlist's SPICE writer and the datasheet generator |
| doc/ | datasheet, design review and design notes |

## Notes on the implementation

- ngspice's Verilator shim reads no output bit above 31 of a port, so the d_cosim wrapper has one input vector and two output ports of 25 bits, which d_cosim numbers as one list.
- The preamplifier's loads are three diode-connected pfet_01v8_lvt units and one cross-coupled unit a side, because plain diodes cannot give a gain of 4 and an output common mode of 0.65 V at slow_cold together.
- The latch holds its decision in a NAND SR latch behind one inverter on each StrongARM output, which is the plan's NOR latch on inverted signals, with an equal load on both outputs.
- The bias cell's output branch conducts only while TE is high. Outside TE its gates are parted from pbias and lifted to about VDD by a MIM, the preamplifier's bias diode is opened by a switch on TE, and IBIAS floats and holds the tail gate on an 11 um MIM and the mirror gates. During a supply ramp the start-up kick joins the output gates to pbias, so that IBIAS is charged before the first TE.
- The comparator stretches TE's falling edge inside the core, so TE may fall before STROBE rises by the skew stated in `cells/comparator.sp` without a gap in the preamplifier's enable.

## License

goldcrest-sar is licensed under the Apache License 2.0 (see LICENSE).
