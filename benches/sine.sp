Whole-circuit sine conversion
.include ../cells/goldcrest_sar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cosim.inc
.include drivers.inc

.param tclk = {1/4.8meg}
.param fin = 87.5k
.param amplitude = 0.944
.param release = {0.5u + tclk/4}

* The first conversion starts at the fifth rising clock edge after release at
* 0.5 us and samples 13 cycles later. The sine is placed so that the first
* reported conversion, one later, samples a crest. With fin = 7/16 of the
* sample rate, 16 conversions cover 16 evenly spaced phases, two of them crests.
.param first_sample = {(18 + 24) * tclk}
.param phase = {90 - 360 * fin * first_sample}

* supplies and reference
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDD vddd 0 {vdd}
VREFSOURCE vrefsource 0 {vref}
RREF vrefsource vref 100

* clock and reset
VCLK clk 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
VRST rst_n 0 pulse(0 {vdd} {release} 0.3n 0.3n 1 2)

* stimulus values for the record
VFIN fin_value 0 {fin}
VAMPLITUDE amplitude_value 0 {amplitude}

* differential sine through 1 kohm on each side
VINP inpsource 0 sin(0.9 {amplitude/2} {fin} 0 0 {phase})
VINN innsource 0 sin(0.9 {-amplitude/2} {fin} 0 0 {phase})
RINP inpsource inp 1k
RINN innsource inn 1k

.control
set num_threads=1
let conversions = 16
let tclk = 1/4.8e6
let run = 0.5e-6 + (5 + 24 * (conversions + 2)) * tclk
save v(fin_value) v(amplitude_value) v(sample) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 1n $&run 0 5n

* write the sampling instants
echo "t_sample" > samples.tsv
let index = 1
while index <= conversions + 2
  let t_sample = -1
  meas tran t_sample when v(sample)=0.9 fall=$&index > /dev/null
  if t_sample > 0
    echo "$&t_sample" >> samples.tsv
  end
  let index = index + 1
end

* read DATA half a microsecond after each DONE
echo "t_done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0" > done.tsv
let index = 1
while index <= conversions
  let t_done = -1
  meas tran t_done when v(done)=0.9 rise=$&index > /dev/null
  if t_done > 0
    let t_read = t_done + 0.5e-6
    set row = "$&t_done"
    foreach bit 9 8 7 6 5 4 3 2 1 0
      let bit_level = -1
      meas tran bit_level find v(data$bit) at=$&t_read > /dev/null
      set row = "$row $&bit_level"
    end
    echo "$row" >> done.tsv
  end
  let index = index + 1
end

* write the stimulus
echo "frequency amplitude" > stimulus.tsv
let frequency = v(fin_value)[0]
let amplitude = v(amplitude_value)[0]
echo "$&frequency $&amplitude" >> stimulus.tsv
.endc
.end
