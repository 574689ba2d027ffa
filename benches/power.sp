Whole-circuit power with the logic on transistors
.include ../cells/goldcrest_sar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/flow/sar_ctrl.sp
.include drivers.inc
.include strobe_steps.inc

* Gear integration keeps the supply currents from ringing between steps, which
* trapezoidal integration shows on the logic's edges.
.options method=gear

.param tclk = {1/4.8meg}
.param tconv = {24 * tclk}
.param amplitude = 0.944
.param release = {0.5u + tclk/4}

* analog blocks, each on its own supply
XSAR inp inn vref sample te strobe
+ ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+ nh8 nh7 nh6 nh5 nh4 nh3 nh2 nh1 nh0
+ nl8 nl7 nl6 nl5 nl4 nl3 nl2 nl1 nl0
+ cmp vddp vddswitch vdddac vddcmp vddbias 0 goldcrest_sar_blocks

* time-step bounds after the strobes of the four conversions
.param first_strobe = {(5 + 14) * tclk}
XSTEPS0 conversion_bursts at={first_strobe} tclk={tclk}
XSTEPS1 conversion_bursts at={first_strobe + tconv} tclk={tclk}
XSTEPS2 conversion_bursts at={first_strobe + 2*tconv} tclk={tclk}
XSTEPS3 conversion_bursts at={first_strobe + 3*tconv} tclk={tclk}

* supplies, one a share
VDDSWITCH vddswitch 0 {vdd}
VDDDAC vdddac 0 {vdd}
VDDCMP vddcmp 0 {vdd}
VDDBIAS vddbias 0 {vdd}
VDDP vddp 0 {vdd}
VDDD vddd 0 {vdd}
VREFSOURCE vrefsource 0 {vref}
RREF vrefsource vref 100

* clock and reset through 50 ohm
VCLK clksource 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
RCLK clksource clk 50
VRST rstsource 0 pulse(0 {vdd} {release} 0.3n 0.3n 1 2)
RRST rstsource rst_n 50

* routed SAR control on the kit's transistors, with its clock tree and wire loads
XLOGIC clk rst_n cmp a_sample a_te a_strobe
+ a_ph8 a_ph7 a_ph6 a_ph5 a_ph4 a_ph3 a_ph2 a_ph1 a_ph0
+ a_pl8 a_pl7 a_pl6 a_pl5 a_pl4 a_pl3 a_pl2 a_pl1 a_pl0
+ a_nh8 a_nh7 a_nh6 a_nh5 a_nh4 a_nh3 a_nh2 a_nh1 a_nh0
+ a_nl8 a_nl7 a_nl6 a_nl5 a_nl4 a_nl3 a_nl2 a_nl1 a_nl0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done
+ vddd 0 sar_ctrl

* differential sine through 1 kohm on each side
* The sine runs at the sample rate, so every conversion tracks the same swing
* and samples the same point (+0.47 V, on a rising slope). Every supply's
* charge then repeats from one conversion to the next, which a near-Nyquist
* sine would not give, because the reference's charge follows the code.
VINP inpsource 0 sin(0.9 {amplitude/2} {1/tconv} 0 0 120)
VINN innsource 0 sin(0.9 {-amplitude/2} {1/tconv} 0 0 120)
RINP inpsource inp 1k
RINN innsource inn 1k

.control
set num_threads=1

* start from gmin stepping
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter

* measure two conversions from just after the first DATA load
* DATA skips the first conversion after release and loads the second at the
* rising edge of cycle 0 of the third, 53 clock periods from the start. That
* first load changes every DATA bit that the code sets, which no later load
* does at this input, so each window starts a quarter period after a load and
* holds the next one.
let tclk = 1/4.8e6
let tconv = 24 * tclk
let start = 53.25 * tclk
let middle = start + tconv
let stop = middle + tconv
let run = stop + 1e-9
save v(vddcmp) v(vrefsource) v(te) v(strobe) v(xsar.xcomparator.valid) v(done)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inpsource) v(innsource) vinp#branch vinn#branch vclk#branch
+ vddswitch#branch vdddac#branch vddcmp#branch vddbias#branch vddp#branch vddd#branch vrefsource#branch
tran 1n $&run 0 5n

* take each part's energy in each window
* Every supply is a constant source, so its energy is its voltage times the
* charge it delivers. The CLK source gets back on each fall what it gave on
* each rise, so the clock input is counted as the charge that the source
* delivers into the pin, at the clock's high level, as a clock driver would
* draw it from its own supply. The input sources are counted apart.
let supply = v(vddcmp)[0]
meas tran reference_level find v(vrefsource) at=$&start > /dev/null
let clock_in = -vclk#branch
let clock_charging = clock_in * (clock_in gt 0)
let input_power = -(v(inpsource) * vinp#branch + v(innsource) * vinn#branch)
echo "t_start duration switches dac_drivers comparator bias preamp reference logic clock input" > power.tsv
foreach window 1 2
  let from = start + ($window - 1) * tconv
  let to = from + tconv
  meas tran q_switch integ vddswitch#branch from=$&from to=$&to > /dev/null
  meas tran q_dac integ vdddac#branch from=$&from to=$&to > /dev/null
  meas tran q_cmp integ vddcmp#branch from=$&from to=$&to > /dev/null
  meas tran q_bias integ vddbias#branch from=$&from to=$&to > /dev/null
  meas tran q_preamp integ vddp#branch from=$&from to=$&to > /dev/null
  meas tran q_reference integ vrefsource#branch from=$&from to=$&to > /dev/null
  meas tran q_logic integ vddd#branch from=$&from to=$&to > /dev/null
  meas tran q_clock integ clock_charging from=$&from to=$&to > /dev/null
  meas tran e_input integ input_power from=$&from to=$&to > /dev/null
  let e_switch = -q_switch * supply
  let e_dac = -q_dac * supply
  let e_cmp = -q_cmp * supply
  let e_bias = -q_bias * supply
  let e_preamp = -q_preamp * supply
  let e_reference = -q_reference * reference_level
  let e_logic = -q_logic * supply
  let e_clock = q_clock * supply
  echo "$&from $&tconv $&e_switch $&e_dac $&e_cmp $&e_bias $&e_preamp $&e_reference $&e_logic $&e_clock $&e_input" >> power.tsv
end

* print the bias cell's mean current over the two conversions
let bias_to = start + 2 * tconv
meas tran q_bias_all integ vddbias#branch from=$&start to=$&bias_to > /dev/null
let bias_ua = -q_bias_all / (2 * tconv) * 1e6
echo "bias_ua = $&bias_ua"

* write each strobe with its delay to the VALID rise that follows it
* The delay is written apart because echo keeps six digits, 100 ps late in a
* run. The time by which TE falls ahead of STROBE rising at the comparator's
* pins is written with it.
let half = supply / 2
echo "t_strobe delay te_lead" > strobes.tsv
* The four conversions hold exactly 40 strobes, and a measure that finds
* nothing voids the run, so the loop stops there.
let index = 1
while index <= 40
  let t_strobe = -1
  meas tran t_strobe when v(strobe)=$&half rise=$&index > /dev/null
  let t_valid = -1
  meas tran t_valid when v(xsar.xcomparator.valid)=$&half rise=1 from=$&t_strobe > /dev/null
  let delay = t_valid - t_strobe
  let t_te = -1
  let te_from = t_strobe - 10e-9
  let te_to = t_strobe + 10e-9
  meas tran t_te when v(te)=$&half fall=1 from=$&te_from to=$&te_to > /dev/null
  let te_lead = t_strobe - t_te
  if t_te < 0
    let te_lead = -1
  end
  echo "$&t_strobe $&delay $&te_lead" >> strobes.tsv
  let index = index + 1
end

* write the code that DATA holds after the load at each window's start, and DONE
* DONE rises half a period after each load, so both are read a quarter period later.
echo "t_read code done" > loads.tsv
foreach window 1 2
  let t_read = start + ($window - 1) * tconv + 0.5 * tclk
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_level find v(data$bit) at=$&t_read > /dev/null
    let code = code + (bit_level gt half) * 2^$bit
  end
  meas tran done_level find v(done) at=$&t_read > /dev/null
  echo "$&t_read $&code $&done_level" >> loads.tsv
end
.endc
.end
