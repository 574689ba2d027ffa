Whole-circuit sine conversion
.include ../cells/goldcrest_sar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cosim.inc
.include drivers.inc
.include strobe_steps.inc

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

* analog top
XSAR inp inn vref sample te strobe
+ ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+ nh8 nh7 nh6 nh5 nh4 nh3 nh2 nh1 nh0
+ nl8 nl7 nl6 nl5 nl4 nl3 nl2 nl1 nl0
+ cmp vddp vdd 0 goldcrest_sar

* time-step bounds after the strobes of the 18 conversions
.param first_strobe = {(5 + 14) * tclk}
.param tconv = {24 * tclk}
XSTEPS0 conversion_bursts at={first_strobe + 0*tconv} tclk={tclk}
XSTEPS1 conversion_bursts at={first_strobe + 1*tconv} tclk={tclk}
XSTEPS2 conversion_bursts at={first_strobe + 2*tconv} tclk={tclk}
XSTEPS3 conversion_bursts at={first_strobe + 3*tconv} tclk={tclk}
XSTEPS4 conversion_bursts at={first_strobe + 4*tconv} tclk={tclk}
XSTEPS5 conversion_bursts at={first_strobe + 5*tconv} tclk={tclk}
XSTEPS6 conversion_bursts at={first_strobe + 6*tconv} tclk={tclk}
XSTEPS7 conversion_bursts at={first_strobe + 7*tconv} tclk={tclk}
XSTEPS8 conversion_bursts at={first_strobe + 8*tconv} tclk={tclk}
XSTEPS9 conversion_bursts at={first_strobe + 9*tconv} tclk={tclk}
XSTEPS10 conversion_bursts at={first_strobe + 10*tconv} tclk={tclk}
XSTEPS11 conversion_bursts at={first_strobe + 11*tconv} tclk={tclk}
XSTEPS12 conversion_bursts at={first_strobe + 12*tconv} tclk={tclk}
XSTEPS13 conversion_bursts at={first_strobe + 13*tconv} tclk={tclk}
XSTEPS14 conversion_bursts at={first_strobe + 14*tconv} tclk={tclk}
XSTEPS15 conversion_bursts at={first_strobe + 15*tconv} tclk={tclk}
XSTEPS16 conversion_bursts at={first_strobe + 16*tconv} tclk={tclk}
XSTEPS17 conversion_bursts at={first_strobe + 17*tconv} tclk={tclk}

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

* start from gmin stepping
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
let conversions = 16
let tclk = 1/4.8e6
let run = 0.5e-6 + (5 + 24 * (conversions + 2)) * tclk
save v(vdd) v(strobe) v(xsar.xblocks.xcomparator.valid) v(fin_value) v(amplitude_value) v(sample) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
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

* write each strobe with its delay to the VALID rise that follows it
* The delay is written apart because echo keeps six digits, 100 ps late in a run.
meas tran supply find v(vdd) at=1u > /dev/null
let half = supply / 2
echo "t_strobe delay" > strobes.tsv
let index = 1
while index <= 10 * (conversions + 2)
  let t_strobe = -1
  meas tran t_strobe when v(strobe)=$&half rise=$&index > /dev/null
  if t_strobe < 0
    break
  end
  let t_valid = -1
  meas tran t_valid when v(xsar.xblocks.xcomparator.valid)=$&half rise=1 from=$&t_strobe > /dev/null
  let delay = t_valid - t_strobe
  echo "$&t_strobe $&delay" >> strobes.tsv
  let index = index + 1
end

* write the stimulus
echo "frequency amplitude" > stimulus.tsv
let frequency = v(fin_value)[0]
let amplitude = v(amplitude_value)[0]
echo "$&frequency $&amplitude" >> stimulus.tsv
.endc
.end
