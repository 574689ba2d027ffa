Latch decision time at the preamplifier output common mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/preamp.sp
.include ../cells/latch.sp
.include ../cells/bias.sp

* supplies
VDD vdd 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc vdd 0 bias
VIBIAS ibiasc ibias 0

* replica preamplifier, enabled with shorted inputs, sets the common mode
VCM cmin 0 0.9
XREP cmin cmin cmref cmrefn vdd 0 ibias vdd 0 preamp

* strobe at 10 MHz through a kit buffer
VCLK clka 0 PULSE(0 {vdd} 50n 0.2n 0.2n 50n 100n)
XBCLK clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* differential input, -10 mV for the first strobe, +1 mV for the second
VDIFF diff 0 PWL(0 -10m 110n -10m 110.5n 1m)
ESP srcp 0 VOL='v(cmref) + v(diff)/2'
ESN srcn 0 VOL='v(cmref) - v(diff)/2'

* source impedance near the preamplifier output resistance
RSP srcp inp 100k
RSN srcn inn 100k

XDUT inp inn clk q qb valid vdd 0 latch

* next-stage load on the decision
CLQ q 0 5f

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save v(clk) v(q) v(valid) v(vdd) v(cmref) v(inp) v(inn) i(VIBIAS)
tran 0.01n 200n

* read supply and common mode
meas tran vddv find v(vdd) at=10n
meas tran cmv find v(cmref) at=140n
meas tran ibias_a avg i(VIBIAS) from=10n to=40n
let ibias_ua = ibias_a*1e6
let half = vddv/2

* first decision must read 0
meas tran q1 find v(q) at=95n
if q1 > half
  echo "latch: first decision wrong"
  let decision = 1000
else
  meas tran tclk when v(clk)=$&half rise=2
  meas tran tq when v(q)=$&half rise=1 from=140n
  meas tran tv when v(valid)=$&half rise=2
  let decision = (tq - tclk)*1e9
  let valid_ns = (tv - tclk)*1e9
  echo "valid_ns = $&valid_ns"
end
echo "decision_ns = $&decision"
echo "input_cm_v = $&cmv"
echo "ibias_ua = $&ibias_ua"
.endc
.end
