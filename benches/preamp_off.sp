Preamplifier and bias current outside te
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

.param half=104.1667n
.param next_te = {100n + 7*half + 29*half}

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* three trials, a last TE without strobe, a tracking-length pause and the next first TE
* TE high at the start stands for the previous window, which left IBIAS holding
* the tail gate; the operating point then has the bias diode closed. The next
* conversion's first TE rises 14.5 periods after the last one falls, as it does
* between cycle 23 and cycle 13 of the converter.
VTEPRE tea tep PWL(0 {vdd} 20n {vdd} 20.1n 0)
VTENEXT tep ten PWL(0 0 {next_te} 0 {next_te + 0.1n} {vdd} {next_te + half} {vdd} {next_te + half + 0.1n} 0)
VTE ten 0 PULSE(0 {vdd} 100n 0.1n 0.1n {half - 0.1n} {2*half} 4)
VST sta 0 PULSE(0 {vdd} {100n + half - 0.05n} 0.1n 0.1n {half - 0.1n} {2*half} 3)
XBTE tea 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* inputs near the common mode through 1 kohm
VINP srcp 0 0.905
VINN srcn 0 0.895
RINP srcp inp 1k
RINN srcn inn 1k

XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

* tail current probe
* The extracted tail devices have no names, so four unit copies read the current
* that the held tail gate sets. A unity copy of IBIAS drives them without loading
* it, with their drains at the tail's settled drain voltage of about 0.3 V.
EPROBE probegate 0 ibias 0 1
VPROBE probedrain 0 0.3
XPROBE1 probedrain probegate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPROBE2 probedrain probegate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPROBE3 probedrain probegate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPROBE4 probedrain probegate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Gear integration keeps the sensed currents from ringing between steps, which
* trapezoidal integration shows on every edge.
.options method=gear

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save i(VDDP) v(ibias) v(xbias.pout) v(xdut.en) v(te) i(VIBIAS) i(VPROBE) v(strobe) v(xdut.valid) v(cmp)
+ @m.xbias.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xmp3c.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 3.97u
let failed = 0

* find where the last enable of the trials ends
meas tran supply find v(xdut.en) at=200n
let threshold = supply/2
meas tran enoff when v(xdut.en)=$&threshold fall=4
meas tran tefall when v(te)=$&threshold fall=4
let hold = (enoff - tefall)*1e9
let late_from = enoff + 1.7u
let late_to = enoff + 2.7u
let early_to = enoff + 100n

* currents outside te
* Each is read late in the pause, once the outputs have equalized and the held
* tail gate has taken the lift's charge. The bias output branch is read at its
* three devices, so that current steered anywhere but into IBIAS still counts.
let branch = @m.xbias.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmp3c.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran late avg i(VDDP) from=$&late_from to=$&late_to
meas tran pin_late avg i(VIBIAS) from=$&late_from to=$&late_to
meas tran branch_late avg branch from=$&late_from to=$&late_to
meas tran early avg i(VDDP) from=$&enoff to=$&early_to
meas tran on avg i(VDDP) from=150n to=200n
meas tran ibias_a avg i(VIBIAS) from=150n to=200n
meas tran branch_on avg branch from=150n to=200n

* tail current 10 ns into the next conversion's first TE against its settled value
let tail = -i(VPROBE)
meas tran next_rise when v(te)=$&threshold rise=5
let tail_from = next_rise + 9.5n
let tail_to = next_rise + 10.5n
let settle_from = next_rise + 80n
let settle_to = next_rise + 95n
let step_before = tefall - 3n
let step_after = tefall + 3n
meas tran net_before find v(ibias) at=$&step_before
meas tran net_after find v(ibias) at=$&step_after
meas tran pout_on avg v(xbias.pout) from=150n to=200n
meas tran pout_off avg v(xbias.pout) from=$&late_from to=$&late_to
meas tran hold_start find v(ibias) at=$&early_to
meas tran hold_end find v(ibias) at=$&next_rise
meas tran tail_early avg tail from=$&tail_from to=$&tail_to
meas tran tail_settled avg tail from=$&settle_from to=$&settle_to

* time each decision, from STROBE rising to VALID rising
* Each must take the input's sign and raise VALID while STROBE is high.
let slowest = 0
let index = 1
while index <= 3
  let t_strobe = -1
  let t_valid = -1
  let level = -1
  meas tran t_strobe when v(strobe)=$&threshold rise=$&index > /dev/null
  meas tran t_valid when v(xdut.valid)=$&threshold rise=1 from=$&t_strobe > /dev/null
  let t_read = t_strobe + 20n
  meas tran level find v(cmp) at=$&t_read > /dev/null
  let delay = t_valid - t_strobe
  if (t_strobe < 0) or (delay le 0) or (delay gt 100n) or (level lt 1.6*threshold)
    echo "preamp_off: strobe $&index undecided or wrong, VALID after $&delay s, CMP $&level V"
    let failed = failed + 1
  end
  if delay > slowest
    let slowest = delay
  end
  let index = index + 1
end

* check that the next first TE came and the tail carried current
if (next_rise < 3u) or (tail_settled < 0.1u)
  echo "preamp_off: next first TE at $&next_rise s, settled tail $&tail_settled A"
  let failed = failed + 1
end

let ibias_ua = ibias_a*1e6
let vddp_off = -late*1e9
let ibias_off = pin_late*1e9
let hold_drift = (hold_end - hold_start)*1e3
let te_end_step = (net_after - net_before)*1e3
let lift = pout_off - pout_on
let lift_above_vdd = pout_off - supply
let current = vddp_off + ibias_off
let bias_out_off = abs(branch_late)*1e9
let bias_out_on = abs(branch_on)*1e6
let recovery = -early*1e9
let on_current = -on*1e6
let tail_first = 100*tail_early/tail_settled
let tail_settled_ua = tail_settled*1e6
let strobe_to_valid = slowest*1e9

* spoil the figures if a check failed
if failed > 0
  let current = 1000
  let tail_first = 0
  let strobe_to_valid = 1000
end
echo "te_hold_ns = $&hold"
echo "on_current_ua = $&on_current"
echo "recovery_na = $&recovery"
echo "vddp_off_na = $&vddp_off"
echo "ibias_off_na = $&ibias_off"
echo "current_na = $&current"
echo "bias_out_off_na = $&bias_out_off"
echo "bias_out_on_ua = $&bias_out_on"
echo "hold_drift_mv = $&hold_drift"
echo "te_end_step_mv = $&te_end_step"
echo "lift_v = $&lift"
echo "lift_above_vdd_v = $&lift_above_vdd"
echo "tail_settled_ua = $&tail_settled_ua"
echo "tail_first_te_pct = $&tail_first"
echo "strobe_to_valid_ns = $&strobe_to_valid"
echo "failed_checks = $&failed"
echo "ibias_ua = $&ibias_ua"
.endc
.end
