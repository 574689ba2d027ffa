Preamplifier supply current with the enable low
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

.param half=104.1667n

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc vdd 0 bias
VIBIAS ibiasc ibias 0

* three conversion cycles, a last TE without strobe, then a tracking-length pause
VTE tea 0 PULSE(0 {vdd} 100n 0.1n 0.1n {half - 0.1n} {2*half} 4)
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

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save i(VDDP) v(xdut.en) v(te) i(VIBIAS) v(strobe) v(xdut.valid) v(cmp)
tran 0.1n 3.6u
let failed = 0

* find where the last enable ends
meas tran supply find v(xdut.en) at=200n
let threshold = supply/2
meas tran enoff when v(xdut.en)=$&threshold fall=4
meas tran tefall when v(te)=$&threshold fall=4
let hold = (enoff - tefall)*1e9
let late_from = enoff + 1.7u
let late_to = enoff + 2.7u
let early_to = enoff + 100n
meas tran late avg i(VDDP) from=$&late_from to=$&late_to
meas tran early avg i(VDDP) from=$&enoff to=$&early_to
meas tran on avg i(VDDP) from=150n to=200n
meas tran ibias_a avg i(VIBIAS) from=10n to=90n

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
let ibias_ua = ibias_a*1e6
let current = -late*1e9
let recovery = -early*1e9
let on_current = -on*1e6
let strobe_to_valid = slowest*1e9

* spoil the figures if a decision failed
if failed > 0
  let current = 1000
  let strobe_to_valid = 1000
end
echo "te_hold_ns = $&hold"
echo "on_current_ua = $&on_current"
echo "recovery_na = $&recovery"
echo "current_na = $&current"
echo "strobe_to_valid_ns = $&strobe_to_valid"
echo "failed_checks = $&failed"
echo "ibias_ua = $&ibias_ua"
.endc
.end
