# goldcrest-sar

goldcrest-sar is a 10-bit, 200 kS/s differential SAR ADC on SKY130 for the sensor inputs of a low-power microcontroller. It converts a ±1.0 V differential input around 0.9 V, driven through 1 kΩ, against a 1.0 V reference, from a 4.8 MHz clock, in 24 cycles a conversion. Every analog block is hand-written SPICE on the kit's transistors, and the SAR control is synthesisable SystemVerilog for sky130_fd_sc_hd.

The comparator uses front-end enabling. The preamplifier is powered only during te, the clock's low half before each strobe, and its outputs are shorted while it is off, so it draws no static current and carries no memory of earlier bit trials into the next decision.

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

All figures below come from the schematic with junction areas and estimated wire loads, on the kit's device models. No block is drawn yet, and the Python model is not built yet, so no figure comes from an extracted layout or from the model. The figures are from one run of `.ci/run` on commit ef6ed7f in a fresh clone (`make test`, then `signoff run signoff/goldcrest.toml`), which took 20 min 38 s on 8 cores and 121 CPU minutes, and ended SIGNOFF OPEN. One whole-circuit conversion takes about 15 s of one core (the sine bench's 17 conversions at tt took 4 min 3 s in that run, beside seven other simulations).

| figure | limit | tt | slow_cold | fast_hot | mismatch at tt |
|---|---|---|---|---|---|
| sine: worst code error against a sine fit (LSB) | 1.5 at tt | 0.496 | | | |
| power: total (uW) | 20 (stretch 12) at tt | 8.36 | | | |
| power: logic and its 39 buffers (uW) | | 4.10 | | | |
| eight DC levels after an end-point fit (LSB) | 1.5 | 0.429 | 0.000 | 0.571 | 0.857 worst of 5 |
| ±1.05 V give 0 and 1023 (codes off) | 0 | 0 | 0 | 0 | 0 |
| first DONE after power-up against the same level later (LSB) | 1 | 0 | 0 | 0 | 0 |
| history shift, ±100 mV preceding trial (mV) | 0.5 | 0.000 | 0.000 | 0.005 | 0.010 worst of 10 |
| history shift, TE falling 0.5 ns before STROBE (mV) | 0.5 | 0.000 | 0.000 | 0.000 | |
| history shift with TE held high (mV) | printed | 0.000 | 0.000 | 0.005 | |
| comparator input noise, sinc window of te (mV rms) | 0.6 | 0.166 | 0.321 | 0.173 | |
| preamplifier noise through its own response (mV rms) | printed | 0.335 | 0.301 | 0.363 | |
| preamplifier off current at 85 C (nA) | 10 | 0.50 | 0.57 | 0.19 | |
| bias start-up, 90 % of the live current (us) | 5 | 0.459 | 0.556 | 0.385 | 0.463 worst of 5 |
| bias loop gain | below 1 | 0.318 | 0.330 | 0.311 | |
| preamplifier gain | 4 to 8 | 5.25 | 4.91 | 5.32 | |
| preamplifier output common mode (V) | at least 0.65 | 1.151 | 0.776 | 1.517 | |
| preamplifier time constant (ns) | 8 | 4.91 | 3.94 | 5.70 | |
| latch decision, 1 mV at the preamplifier's common mode (ns) | 5 | 1.86 | 2.29 | 1.88 | |
| DAC reach (V) | at least 0.965 | 0.983 | 0.985 | 0.980 | |
| LSB-array weight error (%) | ±0.5 | -0.005 | +0.003 | -0.142 | |
| largest half settling to 0.25 LSB (ns) | 20 | 3.80 | 7.37 | 2.51 | |
| bootstrap Ron, 0.4 V to 1.4 V (ohm) | 200 | 120.5 | 138.1 | 126.7 | |
| bootstrap stress margin below VDD + 0.1 V (V) | at least 0 | 0.018 | 0.0045 | 0.023 | |
| bootstrap hold feedthrough (LSB) | 0.1 | 0.0036 | 0.0035 | 0.0047 | |

Note that the history shift stays at the bisection's resolution (4.9 uV) even with TE held high. With a preamplifier time constant near 5 ns, a 104 ns window is about 20 time constants, so the memory of an always-on preamplifier has decayed too. In this design, enabling mainly buys zero static current. The bootstrap's stress margin at slow_cold is thin (4.5 mV) and is set by short edge bumps on its logic nodes. The switch and DAC benches load the top plates with the real preamplifier, fed by the bias cell.

## Getting started

Two commands on a fresh machine with the tools below do all the set-up:

| command | what it does |
|---|---|
| `make sine` | builds the logic, runs the whole converter at tt on a near-Nyquist -0.5 dBFS sine for 16 conversions, and prints each code with its error against a sine fit |
| `make test` | builds everything from source and passes the tests: measurement code (pytest), and the Icarus testbench of sar_ctrl on the RTL and on the synthesized netlist |

The project needs ngspice 45 with d_cosim, Verilator, Yosys, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`. `make setup` makes its own Python environment in `build/venv` with NumPy, pytest and Matplotlib.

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

DATA loads at the rising edge of cycle 0 and holds for the whole next conversion. DONE rises at the falling edge of cycle 0 and falls at the falling edge of cycle 12, so you can capture DATA on DONE's rising edge or poll DONE.

## Repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bootstrap, cdac, preamp, latch, comparator, bias, and the top netlist goldcrest_sar |
| rtl/ | sar_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts, and the gm/ID sweep (`make gmid`) |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurement code, the logic testbench, and test inputs in cases/ |
| scripts/ | the Yosys-to-SPICE netlist writer |
| doc/ | design review and design notes |

## Notes on the implementation

- ngspice's Verilator shim reads no output bit above 31 of a port, so the d_cosim wrapper has one input vector and two output ports of 25 bits, which d_cosim numbers as one list.
- The preamplifier's loads are three diode-connected pfet_01v8_lvt units and one cross-coupled unit a side, because plain diodes cannot give a gain of 4 and an output common mode of 0.65 V at slow_cold together.
- The latch holds its decision in a NAND SR latch behind one inverter on each StrongARM output, which is the plan's NOR latch on inverted signals, with an equal load on both outputs.
- The comparator stretches TE's falling edge inside the core, so TE may fall before STROBE rises by the skew stated in `cells/comparator.sp` without a gap in the preamplifier's enable.
