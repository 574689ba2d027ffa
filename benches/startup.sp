* Bias start-up from a supply ramp
.include ../cells/comparator.sp

* supply ramp from 0 V over 1 us
* The dc value is used by the live operating point only.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias ibias vdd vdd 0 bias

* comparator core as the mirror input
* The bias cell's output and the core's bias diode conduct only while TE is high,
* so TE is held high at both and the output runs as it does in each window. STROBE
* is low, and the preamplifier's inputs sit at the 0.9 V common mode.
vsense ibias load 0
vcommon common 0 0.9
XLOAD common common vdd 0 load loadcmp vdd vdd 0 comparator

* steer the operating point to the live state
* The transient solves its own starting point with the supply at 0 V, where
* every node is 0 V whatever the nodeset. Never add uic, which would start
* the transient from the nodeset values and hide a dead start-up circuit.
.nodeset v(xbias.nbias)=0.45 v(xbias.degen)=0.07

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
let run_us = 10

* solve the live operating point at the full supply
op
let live = i(vsense)
let live_ua = live * 1e6
let target = 0.9 * live
let ceiling = 1.1 * live
set target = "$&target"
set ceiling = "$&ceiling"
echo live_ua = $&live_ua

* ramp the supply from zero
save vsense#branch
tran 2n 10u

* average the end of the run
meas tran final avg i(vsense) from=9u to=10u
let final_ua = final * 1e6
echo final_ua = $&final_ua
let final_error = abs(final / op1.live - 1)

* find the last entry into 90 % of the live current
let t_cross = -1
meas tran t_cross when i(vsense)=$target cross=last

* report the run length when the current never arrives
let t90_us = run_us
if op1.live < 50n
  echo "startup: no live operating point"
else
  if final_error > 0.03
    echo "startup: IBIAS ends more than 3 % away from its live value"
  else
    if t_cross > 0
      let t90_us = t_cross * 1e6
    else
      echo "startup: IBIAS never crossed 90 % of its live value"
    end
  end
end
echo t90_us = $&t90_us

* report the overshoot and the entry into the 10 % band
meas tran peak max i(vsense)
let peak_ua = peak * 1e6
echo peak_ua = $&peak_ua
let t_fall = -1
meas tran t_fall when i(vsense)=$ceiling cross=last
let settle_us = t90_us
if t_fall * 1e6 > t90_us
  let settle_us = t_fall * 1e6
end
echo settle_us = $&settle_us
.endc

.end
