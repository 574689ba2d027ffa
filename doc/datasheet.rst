goldcrest-sar datasheet
=======================

goldcrest-sar is a 10-bit, 200 kS/s differential SAR ADC on SKY130 for the sensor inputs of a low-power microcontroller. It converts a ±1.0 V differential input around 0.9 V against a 1.0 V reference, from a 4.8 MHz clock, in 24 cycles a conversion. The macro is two parts that you place side by side: the analog top ``goldcrest_sar`` (sampling switches, capacitor DAC, comparator and bias, on the kit's transistors) and the SAR control ``sar_ctrl`` (synthesisable SystemVerilog for sky130_fd_sc_hd).

Features
--------

- 10-bit offset-binary code, 200 kS/s from a 4.8 MHz clock, free-running after reset.
- Bootstrapped sampling switches and top-plate sampling, so the input reaches the comparator at unity gain.
- Split binary capacitor DAC of MIM units behind a bridge capacitor. The reference only charges capacitors and draws no static current.
- Comparator with front-end enabling. The preamplifier is powered only during te, the clock's low half before each strobe, and its outputs are shorted while it is off, so it carries no memory of earlier bit trials. The bias cell's output to it conducts only during te, and the preamplifier's tail gate holds its voltage in between, so neither draws static current outside te. The bias cell's own two branches stay on.
- DATA held for a whole conversion, with a DONE flag 12 cycles long.
- No trim. Every offset and error in this datasheet is untrimmed.

Block diagram
-------------

::

    INP --+--[bootstrap]--+-- TOPP --+------------------+
          |               |  cdac P  |   comparator     |        +----------+
          |            BOT[..] <-drv-+  preamp -> latch +--CMP-->| sar_ctrl |--> DATA[9:0], DONE
    INN --+--[bootstrap]--+-- TOPN --+  (enabled, TE)   |        |          |
                          |  cdac N  |                  |<--TE---|          |<-- CLK 4.8 MHz
                       BOT[..] <-drv-+------------------+<-STRB--|          |<-- RST_N
                                         ^ IBIAS                 +----------+
                                      [bias] beta multiplier and start-up
    VREF feeds the DAC bottom-plate drivers only.
    SAMPLE and the DAC controls PH, PL, NH, NL run from sar_ctrl to the switches and drivers.

The input is sampled on the DAC top plates when SAMPLE falls. Bit 9 is decided on the sampled input itself, and each later decision moves one binary weight on both sides in opposite directions, so the comparator's input common mode stays at the input's for the whole conversion.

Pins
----

You connect the pins of the first table. The pins of the second table run between ``sar_ctrl`` and ``goldcrest_sar`` inside the macro. They are listed because you route them when you place the two parts, and because they are the signals to probe.

.. list-table:: External pins
   :header-rows: 1
   :widths: 14 10 12 24 40

   * - Pin
     - Direction
     - Type
     - Range
     - Function
   * - INP, INN
     - in
     - analog
     - 0.4 V to 1.4 V each, common mode 0.9 V
     - Differential input, ±1.0 V full scale
   * - VREF
     - in
     - analog
     - 1.0 V
     - Reference, charges the DAC bottom plates only
   * - VDD
     - supply
     - power
     - 1.62 V to 1.98 V
     - Supply of the switches, DAC drivers, latch and bias
   * - VDDP
     - supply
     - power
     - equal to VDD
     - Supply of the preamplifier alone
   * - VSS
     - supply
     - ground
     - 0 V
     - Ground of both parts
   * - CLK
     - in
     - digital
     - 0 to VDD, 4.8 MHz, 50 % duty
     - Conversion clock
   * - RST_N
     - in
     - digital
     - 0 to VDD
     - Reset, active low, asserted asynchronously and released through a two-flop synchronizer
   * - DATA[9:0]
     - out
     - digital
     - 0 to VDD
     - Offset-binary code, 0 at -1.0 V and 1023 near +1.0 V
   * - DONE
     - out
     - digital
     - 0 to VDD
     - High for 12 cycles after DATA loads

.. list-table:: Internal signals between sar_ctrl and goldcrest_sar
   :header-rows: 1
   :widths: 18 22 60

   * - Signal
     - Direction
     - Function
   * - SAMPLE
     - sar_ctrl to analog
     - High while the input is tracked (cycles 0 to 12). Falls at the sampling instant.
   * - TE
     - sar_ctrl to analog
     - Preamplifier enable, the low half of cycles 13 to 22
   * - STROBE
     - sar_ctrl to analog
     - Latch strobe, the high half of cycles 14 to 23
   * - PH[8:0], PL[8:0], NH[8:0], NL[8:0]
     - sar_ctrl to analog
     - DAC bottom-plate controls of the P and N arrays, one bit per weight, each decoded from one flop
   * - CMP
     - analog to sar_ctrl
     - Comparator decision, registered at the falling edge after each strobe

Every figure in this datasheet was simulated with each ``sar_ctrl`` output driving the analog through one sky130_fd_sc_hd__buf_2 on the logic's supply, and with the wire loads estimated in the top netlist. Keep your routing of these signals within those loads (4 fF on each DAC control, 10 fF on TE, STROBE and CMP, 20 fF on SAMPLE).

Timing
------

The control counts cycles 0 to 23 of CLK. One conversion takes 24 cycles (5.0 us).

.. list-table:: Conversion cycle
   :header-rows: 1
   :widths: 12 22 22 44

   * - Cycles
     - SAMPLE
     - Comparator
     - DAC and outputs
   * - 0 to 12
     - high, 2.7 us of tracking
     - off, preamplifier outputs shorted
     - DATA loads at the rising edge of cycle 0. The DAC returns to its start state at the falling edge of cycle 0, while the switches are on. DONE rises at the falling edge of cycle 0 and falls at the falling edge of cycle 12.
   * - 13
     - falls at the rising edge that starts cycle 13, which is the sampling instant
     - TE high in the low half
     - start state
   * - 14 to 22
     - low
     - strobe in the high half, TE in the low half
     - weight 8 down to weight 0 set at each falling edge, bits 9 to 1 registered
   * - 23
     - low
     - last strobe
     - bit 0 registered at the falling edge

::

    cycle  23  0   1    ... 11  12  13  14   ... 22  23  0
    CLK    ‾‾__‾‾__‾‾__ ... ‾‾__‾‾__‾‾__‾‾__ ... ‾‾__‾‾__‾‾__
    SAMPLE ____‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾________ ... ________‾‾‾‾
    TE     ____________ ... __________‾‾__‾‾ ... __‾‾________
    STROBE ‾‾__________ ... ____________‾‾__ ... ‾‾__‾‾______
    DATA   ====X======= ... ================ ... ========X===
    DONE   ______‾‾‾‾‾‾ ... ‾‾‾‾‾‾__________ ... __________‾‾

DATA changes only at the rising edge of cycle 0, while DONE is low, and half a cycle (104 ns) before DONE rises. It then holds for the whole next conversion. You can capture DATA on DONE's rising edge, or poll DONE, which stays high for 12 cycles (2.5 us).

.. list-table:: Timing
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Note
   * - CLK frequency
     - 4.8 MHz
     - 50 % duty
   * - Conversion time
     - 24 cycles, 5.0 us
     - 200 kS/s
   * - Tracking time
     - 13 cycles, 2.7 us
     - SAMPLE high
   * - te, each bit trial
     - 104 ns
     - low half of CLK
   * - DATA valid before DONE rises
     - 104 ns
     - half a cycle
   * - DONE high
     - 12 cycles, 2.5 us
     -
   * - First cycle 0 after RST_N rises
     - third rising edge of CLK
     - two-flop synchronizer
   * - First DONE after that cycle 0
     - 48.5 cycles, 10.1 us
     - the first conversion raises no DONE

Reset
~~~~~

::

    edge     1   2   3
    CLK    __‾‾__‾‾__‾‾__‾‾
    RST_N  _‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    SAMPLE __________‾‾‾‾‾‾

While RST_N is low, SAMPLE is held low so that the bootstrap capacitors charge, TE and STROBE are off, DATA is 0 and DONE is low. After RST_N rises, the third rising edge of CLK starts cycle 0 of the first conversion. The first conversion's tracking can start from an uncharged boost capacitor, so its code is neither flagged nor loaded. DATA reads 0 from reset until the second conversion completes, when DATA loads its code at the rising edge of cycle 0 and DONE rises for the first time. Hold RST_N low for at least one clock period, because the clock gates' latches have no reset.

Electrical characteristics
--------------------------

The design values of the converter are these:

.. list-table:: Design values
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Resolution
     - 10 bit
     - offset binary
   * - Sample rate
     - 200 kS/s
     - CLK / 24
   * - Input range
     - ±1.0 V differential
     - each input 0.4 V to 1.4 V around 0.9 V
   * - Full scale
     - 2.0 V differential
     - 2 VREF
   * - LSB
     - 1.953 mV
     - 2.0 V / 1024
   * - Inputs beyond the reach
     - code 0 or 1023
     - never a wrapped code

The tables below give the minimum, typical (tt) and maximum of each figure over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). A figure taken at one corner only has its typical column filled. Each table names the sign-off run that its figures come from, and the source column says how each was simulated:

- model: the Python model of errors and noise, with its parameters taken from block simulations at the same corner;
- schematic: every block as its hand-written SPICE netlist on the kit's device models, with junction areas and estimated wire loads;
- extracted core: as schematic, but with the comparator core (preamplifier, latch and enable gate) simulated from its extracted layout with coupling capacitances;
- schematic, core as load: a schematic block whose load is the extracted comparator core;
- drawn layout: measured on the drawn comparator core.

Noise figures of the comparator are estimates from .noise at its on bias, because ngspice has no periodic noise analysis. The first is integrated through the sinc response of the te window, as the specification asks. The second takes the preamplifier through its own response, which reads higher once the preamplifier has settled, and the model uses the larger of the two.

.. include:: datasheet/transistors.rst

Power is given at tt only, for the whole circuit on transistors converting a near-Nyquist sine. The logic is the routed ``sar_ctrl`` on the kit's transistors, with its clock tree and each net's routed capacitance lumped to ground. Wire resistance, coupling between nets and the supply grid are left out.

.. include:: datasheet/power.rst

Static and dynamic linearity come from the model, which runs records too long for the transistor benches. Offset and gain error are raw, before any fit. The Walden figure of merit is P / (2^ENOB fs), with the power at tt from the table above.

.. include:: datasheet/model.rst

.. figure:: datasheet/spectrum.png

   Output spectrum of the model at tt for a near-Nyquist sine at -0.5 dBFS.

.. figure:: datasheet/linearity.png

   DNL and INL of the model at tt against code.

.. figure:: datasheet/transfer.png

   Codes at the eight DC levels on transistors and in the model, against the ideal transfer, before any fit.

.. figure:: comparator_layout.png

   The drawn comparator core.

Integration
-----------

.. include:: datasheet/integration.rst

Input source
~~~~~~~~~~~~

Every transistor figure was simulated with each input driven through 1 kohm, and that is the source impedance for which the converter is specified. Each input must charge its top plate array (about 1.3 pF) through the source and the sampling switch during the 2.7 us of tracking. At the falling edge of cycle 0 the array's return to its start state kicks each input through the closed switch, so your source or the capacitor at the pin must take that step of charge at the start of tracking. As a first-order estimate that was not simulated, a full-scale step settles to 0.5 LSB when (R_source + R_on) C is below 2.7 us / ln(2^11), about 355 ns, which allows a source of up to about 250 kohm. Near that value the source and the array also form a low-pass filter with its pole near 450 kHz, which attenuates a 100 kHz input by about 2.5 %. If your source is higher than a few kohm, buffer it or add a capacitor at the pin that is large against 1.3 pF.

Reference and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~

VREF supplies only the charge that the DAC's bottom plates take, in bursts at each bit trial's falling CLK edge. Each weight must settle to 0.25 LSB within 20 ns. The transistor figures were simulated with VREF driven from a source through 100 ohm and no capacitor. Keep the impedance that the VREF pin sees at or below that up to a few hundred MHz. A local capacitor of at least the value in the table above, close to the pin, holds the droop of one whole conversion to 0.25 LSB even if your reference supplies nothing during the conversion. Decouple VDD and VDDP at the macro as well. VDDP carries the preamplifier's current only during te, and is a pin of its own so that its off current can be measured. You can feed it from the same supply as VDD.

Power-up
~~~~~~~~

Bring up VDD, VDDP, VREF and the logic supply with RST_N low, then release RST_N. In the levels testbench the supplies and VREF ramp together over 1 us with RST_N low, and RST_N rises 1 us after the ramp ends. With that order the code of the first DONE equals a later conversion of the same level at every corner. The bias reaches 90 % of its current within the start-up time in the transistor table, measured from the start of a 1 us ramp. DATA reads 0 until the first DONE, as described under Reset.

Limitations
-----------

- The power figures leave out the routed logic's wire resistance, coupling between nets and supply grid.
- ``sar_ctrl`` is placed and routed by the stock OpenROAD flow at a slow (ss, -40 C, 1.60 V) and a fast (ff, -40 C, 1.95 V) timing corner. The flow's own corners stand in for slow_cold and fast_hot, whose Liberty the kit does not ship at those exact supplies and temperatures.
- Only the comparator core is drawn. Every other block is a schematic with estimated wire loads.
- The comparator noise is an estimate from .noise, not a transient noise simulation.
