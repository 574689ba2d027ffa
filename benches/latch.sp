Latch decision time at the preamplifier output common mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

.param half=104.1667n start=40n trip=0 first=0 second=0 third=0

* The latch is measured inside the extracted core, behind its own preamplifier, so
* that its nodes carry the drawn wiring and its kickback meets the preamplifier's
* real output. The bench finds the core's trip point, then sets the input so that
* OUTP - OUTN lies 1 mV above and below the value at the trip point when STROBE rises.

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* clock phases through kit buffers
* TE covers the low half before each strobe, as the logic drives it.
* TE high at the start stands for the previous window, which left IBIAS holding
* the tail gate; the operating point then has the bias diode closed.
VTEPRE tea tep PWL(0 {vdd} 20n {vdd} 20.1n 0)
VTE tep 0 PULSE(0 {vdd} {start} 0.1n 0.1n {half - 0.1n} {2*half})
VST sta 0 PULSE(0 {vdd} {start + half - 0.05n} 0.1n 0.1n {half - 0.1n} {2*half})
XBTE tea 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* sampling switches set the 0.9 V common mode until 20 ns
VSMP smpa 0 PULSE({vdd} 0 20n 0.2n 0.2n 1u 2u)
VSMPB smpba 0 PULSE(0 {vdd} 20n 0.2n 0.2n 1u 2u)
XBSMP smpa 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
XBSMPB smpba 0 0 vdd vdd smpb sky130_fd_sc_hd__buf_2
VCM cm 0 0.9
XSNP cm smp inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPP cm smpb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNN cm smp inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPN cm smpb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bottom-plate drive: trip + first, trip + second and trip + third for the three strobes
* The input steps through the array capacitors while the preamplifier is off, as the
* DAC moves it.
VBP botpa 0 PWL(0 0.5 30n 0.5 31n {0.5 + (trip + first)/2} 170n {0.5 + (trip + first)/2} 171n {0.5 + (trip + second)/2} 380n {0.5 + (trip + second)/2} 381n {0.5 + (trip + third)/2})
VBN botna 0 PWL(0 0.5 30n 0.5 31n {0.5 - (trip + first)/2} 170n {0.5 - (trip + first)/2} 171n {0.5 - (trip + second)/2} 380n {0.5 - (trip + second)/2} 381n {0.5 - (trip + third)/2})
RBP botpa botp 100
RBN botna botn 100

* array capacitance C_T of each side
XCTP inp botp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCTN inn botn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Only the ports and the labelled nets OUTP, OUTN and VALID are probed.
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* logic input as the decision's load
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save v(vdd) v(strobe) v(cmp) v(xdut.valid) v(xdut.outp) v(xdut.outn) i(VIBIAS)
let failed = 0
let vds = vector(2)

* find the trip point by bisection on the first strobe, 10 steps over 16 mV
* The first two steps, at 0 and 4 mV from it, also give the preamplifier's gain.
* A 20 ps largest step lets the latch regenerate near balance after each strobe.
let low = -8m
let high = 8m
let mids = vector(2)
let step = 0
while step < 10
  let mid = (low + high)/2
  alterparam first = $&mid
  reset
  tran 0.02n 175n 0 0.02n
  let decided = -1
  let supply = -1
  let vd = -1
  let vdiff = v(xdut.outp) - v(xdut.outn)
  meas tran decided find v(cmp) at=170n > /dev/null
  meas tran supply find v(vdd) at=10n > /dev/null
  meas tran vd find vdiff at=143n > /dev/null
  set decidedval = "$&decided"
  set supplyval = "$&supply"
  set vdval = "$&vd"
  destroy all
  let decided = $decidedval
  let supply = $supplyval
  if (decided < -0.5) or (supply < -0.5)
    echo "latch: step $&step measure failed"
    let failed = failed + 1
  end
  if (decided gt 0.2*supply) and (decided lt 0.8*supply)
    echo "latch: step $&step undecided output $&decided"
    let failed = failed + 1
  end
  if step < 2
    let vds[step] = $vdval
    let mids[step] = mid
  end
  if decided > supply/2
    let high = mid
  else
    let low = mid
  end
  echo "latch: step $&step input=$&mid vd=$vdval cmp=$&decided"
  let step = step + 1
end
let trip = (low + high)/2
if (trip lt -7.9m) or (trip gt 7.9m)
  echo "latch: trip point outside the search range"
  let failed = failed + 1
end

* input for 1 mV at the latch
let gain = (vds[1] - vds[0])/(mids[1] - mids[0])
if gain < 1
  echo "latch: preamplifier gain $&gain too small to set the overdrive"
  let failed = failed + 1
  let gain = 1
end
let over = 1m/gain

* decide 5 mV below the trip point, then 1 mV at the latch above it and below it
alterparam trip = $&trip
alterparam first = -5m
alterparam second = $&over
let under = -over
alterparam third = $&under
reset
tran 0.02n 590n 0 0.02n
meas tran supply find v(vdd) at=10n
let middle = supply/2
let strobes = vector(3)
let valids = vector(3)
let cmps = vector(3)
let index = 0
while index < 3
  let count = index + 1
  let t_strobe = -1
  let t_valid = -1
  let level = -1
  meas tran t_strobe when v(strobe)=$&middle rise=$&count > /dev/null
  meas tran t_valid when v(xdut.valid)=$&middle rise=1 from=$&t_strobe > /dev/null
  let t_read = t_strobe + 20n
  meas tran level find v(cmp) at=$&t_read > /dev/null
  let strobes[index] = t_strobe
  let valids[index] = t_valid - t_strobe
  let cmps[index] = level
  let index = index + 1
end
let t_second = strobes[1]
let t_third = strobes[2]
let t_before_second = t_second - 1n
let t_before_third = t_third - 1n
meas tran rises when v(cmp)=$&middle rise=1 from=$&t_second
meas tran falls when v(cmp)=$&middle fall=1 from=$&t_third
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran above find vdiff at=$&t_before_second
meas tran below find vdiff at=$&t_before_third
meas tran cmp_outp find v(xdut.outp) at=$&t_before_second
meas tran cmp_outn find v(xdut.outn) at=$&t_before_second
meas tran ibias_a find i(VIBIAS) at=$&t_before_second

* each decision must take the sign of its input and raise VALID before the next strobe
if (cmps[0] > 0.2*supply) or (cmps[1] < 0.8*supply) or (cmps[2] > 0.2*supply)
  echo "latch: a decision is wrong or undecided"
  let failed = failed + 1
end
let late = (valids[0] gt strobes[1] - strobes[0]) or (valids[1] gt strobes[2] - strobes[1]) or (valids[2] gt 25n)
if (valids[0] < 0) or (valids[1] < 0) or (valids[2] < 0) or late
  echo "latch: VALID did not rise after a strobe"
  let failed = failed + 1
end

* the input at the latch must be 1 mV about the trip point's
let latch_input_mv = (above - below)/2*1e3
if (latch_input_mv lt 0.9) or (latch_input_mv gt 1.1)
  echo "latch: input at the latch is $&latch_input_mv mV, not 1 mV"
  let failed = failed + 1
end

* report, spoiling the figures if any check failed
let positive = (rises - t_second)*1e9
let negative = (falls - t_third)*1e9
let decision = positive
if negative > positive
  let decision = negative
end
let valid_ns = vecmax(valids)*1e9
if failed > 0
  let decision = 1000
  let valid_ns = 1000
end
let trip_mv = trip*1e3
let out_cm = (cmp_outp + cmp_outn)/2
let trip_latch_mv = (above + below)/2*1e3
let ibias_ua = ibias_a*1e6
echo "decision_ns = $&decision"
echo "decision_above_ns = $&positive"
echo "decision_below_ns = $&negative"
echo "strobe_to_valid_ns = $&valid_ns"
echo "latch_input_mv = $&latch_input_mv"
echo "trip_mv = $&trip_mv"
echo "trip_latch_mv = $&trip_latch_mv"
echo "preamp_gain = $&gain"
echo "input_cm_v = $&out_cm"
echo "ibias_ua = $&ibias_ua"
echo "failed_checks = $&failed"
.endc
.end
