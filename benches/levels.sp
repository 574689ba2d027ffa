Whole-circuit DC levels from power-up
.include ../cells/goldcrest_sar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cosim.inc
.include drivers.inc
.include strobe_steps.inc

.param tclk = {1/4.8meg}
.param release = {2u + tclk/4}

* levels at code centres near 1/8, 3/8, 5/8 and 7/8 of full scale
.param lsb = {2/1024}
.param level1 = {-447.5*lsb}
.param level2 = {-319.5*lsb}
.param level3 = {-191.5*lsb}
.param level4 = {-63.5*lsb}
.param level5 = {64.5*lsb}
.param level6 = {192.5*lsb}
.param level7 = {320.5*lsb}
.param level8 = {448.5*lsb}
.param over = 1.05

* Cycle 0 of the first conversion starts at the third rising edge after
* release, 2.5 us. Each level is applied in cycle 2 of its conversion, well
* inside tracking.
.param t0 = {12*tclk}
.param tc = {24*tclk}
.param ts = {2*tclk}
.param edge = 10n

* analog top
XSAR inp inn vref sample te strobe
+ ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+ nh8 nh7 nh6 nh5 nh4 nh3 nh2 nh1 nh0
+ nl8 nl7 nl6 nl5 nl4 nl3 nl2 nl1 nl0
+ cmp vddp vdd 0 goldcrest_sar

* time-step bounds after the strobes of the 13 conversions
XSTEPS0 conversion_bursts at={t0 + 0*tc + 14*tclk} tclk={tclk}
XSTEPS1 conversion_bursts at={t0 + 1*tc + 14*tclk} tclk={tclk}
XSTEPS2 conversion_bursts at={t0 + 2*tc + 14*tclk} tclk={tclk}
XSTEPS3 conversion_bursts at={t0 + 3*tc + 14*tclk} tclk={tclk}
XSTEPS4 conversion_bursts at={t0 + 4*tc + 14*tclk} tclk={tclk}
XSTEPS5 conversion_bursts at={t0 + 5*tc + 14*tclk} tclk={tclk}
XSTEPS6 conversion_bursts at={t0 + 6*tc + 14*tclk} tclk={tclk}
XSTEPS7 conversion_bursts at={t0 + 7*tc + 14*tclk} tclk={tclk}
XSTEPS8 conversion_bursts at={t0 + 8*tc + 14*tclk} tclk={tclk}
XSTEPS9 conversion_bursts at={t0 + 9*tc + 14*tclk} tclk={tclk}
XSTEPS10 conversion_bursts at={t0 + 10*tc + 14*tclk} tclk={tclk}
XSTEPS11 conversion_bursts at={t0 + 11*tc + 14*tclk} tclk={tclk}
XSTEPS12 conversion_bursts at={t0 + 12*tc + 14*tclk} tclk={tclk}

* supplies and reference ramp together over 1 us with RST_N low
VDD vdd 0 pwl(0 0 1u {vdd})
VDDP vddp 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vdd})
VREFSOURCE vrefsource 0 pwl(0 0 1u {vref})
RREF vrefsource vref 100

* clock and reset
VCLK clk 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
VRST rst_n 0 pulse(0 {vdd} {release} 0.3n 0.3n 1 2)

* differential level through 1 kohm on each side
* Conversion 0 raises no DONE. Conversions 1 to 8 take the eight levels,
* 9 and 10 go beyond full scale, and 11 repeats level 1 to check the first
* DONE after power-up.
VLEVEL level 0 pwl(0 {level1}
+ {t0+1*tc+ts} {level1} {t0+1*tc+ts+edge} {level1}
+ {t0+2*tc+ts} {level1} {t0+2*tc+ts+edge} {level2}
+ {t0+3*tc+ts} {level2} {t0+3*tc+ts+edge} {level3}
+ {t0+4*tc+ts} {level3} {t0+4*tc+ts+edge} {level4}
+ {t0+5*tc+ts} {level4} {t0+5*tc+ts+edge} {level5}
+ {t0+6*tc+ts} {level5} {t0+6*tc+ts+edge} {level6}
+ {t0+7*tc+ts} {level6} {t0+7*tc+ts+edge} {level7}
+ {t0+8*tc+ts} {level7} {t0+8*tc+ts+edge} {level8}
+ {t0+9*tc+ts} {level8} {t0+9*tc+ts+edge} {over}
+ {t0+10*tc+ts} {over} {t0+10*tc+ts+edge} {-over}
+ {t0+11*tc+ts} {-over} {t0+11*tc+ts+edge} {level1})
BINP inpsource 0 v = 0.9 + v(level)/2
BINN innsource 0 v = 0.9 - v(level)/2
RINP inpsource inp 1k
RINN innsource inn 1k

.control
set num_threads=1

* start from gmin stepping
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
let conversions = 12
let tclk = 1/4.8e6
let run = 2.5e-6 + (24 * (conversions + 1)) * tclk
let roles = vector(12)
let roles[0] = 0
let roles[1] = 0
let roles[2] = 0
let roles[3] = 0
let roles[4] = 0
let roles[5] = 0
let roles[6] = 0
let roles[7] = 0
let roles[8] = 0
let roles[9] = 1
let roles[10] = 1
let roles[11] = 2
save v(vdd) v(strobe) v(xsar.xblocks.xcomparator.valid) v(level) v(sample) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 1n $&run 0 5n

* write each sampling instant with the level it took
echo "t_sample" > samples.tsv
echo "t_start t_end level role" > stimulus.tsv
let index = 1
while index <= conversions
  let t_sample = -1
  meas tran t_sample when v(sample)=0.9 fall=$&index > /dev/null
  if t_sample > 0
    let input_level = 0
    meas tran input_level find v(level) at=$&t_sample > /dev/null
    let t_start = t_sample - 1e-9
    let t_end = t_sample + 1e-9
    let role = roles[index - 1]
    echo "$&t_sample" >> samples.tsv
    echo "$&t_start $&t_end $&input_level $&role" >> stimulus.tsv
  end
  let index = index + 1
end

* write each strobe with its delay to the VALID rise that follows it
* The delay is written apart because echo keeps six digits, 100 ps late in a run.
meas tran supply find v(vdd) at=2u > /dev/null
let half = supply / 2
echo "t_strobe delay" > strobes.tsv
let index = 1
while index <= 10 * (conversions + 1)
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

* read DATA half a microsecond after each DONE
echo "t_done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0" > done.tsv
let index = 1
while index <= conversions - 1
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
.endc
.end
