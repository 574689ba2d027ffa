Comparator core decision time at 1 mV beyond its trip point
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

.param half=104.1667n cm=0.9 trip=0 over=1m

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell feeds the comparator
XBIAS ibias te vdd 0 bias

* clock phases through kit buffers
* TE covers the low half before each strobe, as the logic drives it.
* TE high at the start stands for the previous window, which left IBIAS holding
* the tail gate; the operating point then has the bias diode closed.
VTEPRE tea tep PWL(0 {vdd} 20n {vdd} 20.1n 0)
VTE tep 0 PULSE(0 {vdd} 200n 0.1n 0.1n {half - 0.1n} {2*half})
VST sta 0 PULSE(0 {vdd} {200n + half - 0.05n} 0.1n 0.1n {half - 0.1n} {2*half})
XBTE tea 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* sampling switches set the 0.9 V common mode until 150 ns
VSMP smpa 0 PULSE({vdd} 0 150n 0.2n 0.2n 1u 2u)
VSMPB smpba 0 PULSE(0 {vdd} 150n 0.2n 0.2n 1u 2u)
XBSMP smpa 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
XBSMPB smpba 0 0 vdd vdd smpb sky130_fd_sc_hd__buf_2
VCM cm 0 {cm}
XSNP cm smp inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPP cm smpb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNN cm smp inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPN cm smpb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bottom-plate drive: trip + over for the first strobe, trip - over for the second
* The sampling switches are too slow at slow_cold to sample a second input, so the
* input steps through the array capacitors, as the DAC moves it.
VBP botpa 0 PWL(0 0.5 170n 0.5 171n {0.5 + (trip + over)/2} 330n {0.5 + (trip + over)/2} 331n {0.5 + (trip - over)/2})
VBN botna 0 PWL(0 0.5 170n 0.5 171n {0.5 - (trip + over)/2} 330n {0.5 - (trip + over)/2} 331n {0.5 - (trip - over)/2})
RBP botpa botp 100
RBN botna botn 100

* array capacitance C_T of each side
XCTP inp botp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCTN inn botn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* logic input as the decision's load
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(strobe) v(cmp) v(ibias) v(xdut.valid) v(inp) v(inn)
let failed = 0

* find the trip point by bisection on the first strobe, 9 steps over 16 mV
* A 20 ps largest step lets the latch regenerate near balance after each strobe.
alterparam over = 0
let low = -8m
let high = 8m
let step = 0
while step < 9
  let mid = (low + high)/2
  alterparam trip = $&mid
  reset
  tran 0.02n 330n 0 0.02n
  let decided = -1
  let supply = -1
  meas tran decided find v(cmp) at=325n > /dev/null
  meas tran supply find v(vdd) at=10n > /dev/null
  set decidedval = "$&decided"
  set supplyval = "$&supply"
  destroy all
  let decided = $decidedval
  let supply = $supplyval
  if (decided < -0.5) or (supply < -0.5)
    echo "core_decision: step $&step measure failed"
    let failed = failed + 1
  end
  if (decided gt 0.2*supply) and (decided lt 0.8*supply)
    echo "core_decision: step $&step undecided output $&decided"
    let failed = failed + 1
  end
  if decided > supply/2
    let high = mid
  else
    let low = mid
  end
  echo "core_decision: step $&step trip=$&mid cmp=$&decided"
  let step = step + 1
end
let trip = (low + high)/2
if (trip lt -7.9m) or (trip gt 7.9m)
  echo "core_decision: trip point outside the search range"
  let failed = failed + 1
end

* decide 1 mV above and 1 mV below the trip point
alterparam trip = $&trip
alterparam over = 1m
reset
tran 0.02n 560n 0 0.02n
meas tran supply find v(vdd) at=10n
let middle = supply/2
meas tran st1 when v(strobe)=$&middle rise=1
meas tran va1 when v(xdut.valid)=$&middle rise=1 from=300n
meas tran cmp1 find v(cmp) at=400n
meas tran st2 when v(strobe)=$&middle rise=2
meas tran va2 when v(xdut.valid)=$&middle rise=1 from=505n
meas tran cmp2 find v(cmp) at=555n
meas tran bias find v(ibias) at=290n
meas tran abovep find v(inp) at=300n
meas tran aboven find v(inn) at=300n
meas tran belowp find v(inp) at=505n
meas tran belown find v(inn) at=505n

* each decision must take the sign of the overdrive
if cmp1 < 0.8*supply
  echo "core_decision: decision above the trip point wrong or undecided, cmp $&cmp1"
  let failed = failed + 1
end
if cmp2 > 0.2*supply
  echo "core_decision: decision below the trip point wrong or undecided, cmp $&cmp2"
  let failed = failed + 1
end
if (va1 < st1) or (va2 < st2)
  echo "core_decision: VALID did not rise after a strobe"
  let failed = failed + 1
end

* report, spoiling the figure if any check failed
let positive = (va1 - st1)*1e9
let negative = (va2 - st2)*1e9
let decision = positive
if negative > positive
  let decision = negative
end
if failed > 0
  let decision = 1000
end
let trip_mv = trip*1e3
let above_mv = (abovep - aboven)*1e3
let below_mv = (belowp - belown)*1e3
echo "decision_ns = $&decision"
echo "decision_above_ns = $&positive"
echo "decision_below_ns = $&negative"
echo "strobe_to_valid_ns = $&decision"
echo "trip_mv = $&trip_mv"
echo "input_above_mv = $&above_mv"
echo "input_below_mv = $&below_mv"
echo "ibias_v = $&bias"
echo "failed_checks = $&failed"
.endc
.end
