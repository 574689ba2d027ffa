* DAC settling testbench, largest half

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bootstrap.sp
.include ../cells/cdac.sp
.include ../cells/comparator.sp

* tight tolerances, the steps are resolved to a few uV
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies and reference
VVDD VDD 0 {vdd}
VREFSOURCE REFSOURCE 0 {vref}
RREF REFSOURCE VREF 100
VCM CM 0 0.9

* sample a differential 0 V after a charge phase for the boost capacitors, hold from 600 ns
VSAMPLE SAMPLEDRIVE 0 PWL(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
XBUFSAMPLE SAMPLEDRIVE 0 0 VDD VDD SAMPLE sky130_fd_sc_hd__buf_2
RSOURCEP CM INP 1k
RSOURCEN CM INN 1k
XSWITCHP INP TOPP SAMPLE VDD 0 bootstrap
XSWITCHN INN TOPN SAMPLE VDD 0 bootstrap

* weight 8 moves at 800 ns as for a decision of 1, through the logic's output buffers
* (PH8 falls one inverter later than NL8 rises)
VMOVE MOVEDRIVE 0 PWL(0 0 800n 0 800.2n {vdd})
XINVERT MOVEDRIVE 0 0 VDD VDD PH8DRIVE sky130_fd_sc_hd__inv_1
XBUFPH8 PH8DRIVE 0 0 VDD VDD PH8 sky130_fd_sc_hd__buf_2
XBUFNL8 MOVEDRIVE 0 0 VDD VDD NL8 sky130_fd_sc_hd__buf_2

* arrays, the controls that do not move are tied to their start state
XDACP TOPP SAMPLE PH8 VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0 0 0 VREF 0 VDD cdac
XDACN TOPN SAMPLE VDD VDD VDD VDD VDD VDD VDD VDD VDD NL8 0 0 0 0 0 0 0 0 VREF 0 VDD cdac

* top-plate loads
* comparator core, its preamplifier on as during each te, fed by the bias cell
XLOADBIAS LOADIBIAS VDD VDD 0 bias
XLOADCMP TOPP TOPN VDD 0 LOADIBIAS LOADCMP VDD VDD 0 comparator
* routing from the array to the switch and comparator
CWTOPP TOPP 0 5f
CWTOPN TOPN 0 5f

.control
set num_threads=1

* start from gmin stepping
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save v(topp) v(topn)
echo "dac_settle: weight 8 step"
tran 0.02n 1.2u 0 0.1n

* final value and the 0.25 LSB band around it, on the differential top plates
let differential = v(topp) - v(topn)
meas tran final FIND differential AT=1.19u
* the control edge crosses half of VDD at 800.1 ns
let tedge = 800.1e-9
let upper = final + 0.25 * 2.0 / 1024
let lower = final - 0.25 * 2.0 / 1024

* last time the step leaves the band, either side
let tupper = 0
let tlower = 0
meas tran tupper WHEN differential=$&upper CROSS=LAST from=800n to=1.19u
meas tran tlower WHEN differential=$&lower CROSS=LAST from=800n to=1.19u
let tlast = tupper
if tlower > tupper
  let tlast = tlower
end
let settle = (tlast - tedge) * 1e9
let stepmv = -1000 * final
echo "step_mv = $&stepmv"
echo "t_ns = $&settle"
.endc

.end
