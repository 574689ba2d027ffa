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
save i(VDDP) v(xdut.en) v(te) i(VIBIAS)
tran 0.1n 3.6u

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
let ibias_ua = ibias_a*1e6
let current = -late*1e9
let recovery = -early*1e9
let on_current = -on*1e6
echo "te_hold_ns = $&hold"
echo "on_current_ua = $&on_current"
echo "recovery_na = $&recovery"
echo "current_na = $&current"
echo "ibias_ua = $&ibias_ua"
.endc
.end
