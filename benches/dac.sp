* DAC reach and LSB-array weight testbench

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

* weight k moves at 800 ns + (8 - k) * 200 ns as for a decision of 1
VPH8 PH8DRIVE 0 PWL(0 {vdd} 800n {vdd} 800.2n 0)
XBUFPH8 PH8DRIVE 0 0 VDD VDD PH8 sky130_fd_sc_hd__buf_2
VNL8 NL8DRIVE 0 PWL(0 0 800n 0 800.2n {vdd})
XBUFNL8 NL8DRIVE 0 0 VDD VDD NL8 sky130_fd_sc_hd__buf_2
VPH7 PH7DRIVE 0 PWL(0 {vdd} 1000n {vdd} 1000.2n 0)
XBUFPH7 PH7DRIVE 0 0 VDD VDD PH7 sky130_fd_sc_hd__buf_2
VNL7 NL7DRIVE 0 PWL(0 0 1000n 0 1000.2n {vdd})
XBUFNL7 NL7DRIVE 0 0 VDD VDD NL7 sky130_fd_sc_hd__buf_2
VPH6 PH6DRIVE 0 PWL(0 {vdd} 1200n {vdd} 1200.2n 0)
XBUFPH6 PH6DRIVE 0 0 VDD VDD PH6 sky130_fd_sc_hd__buf_2
VNL6 NL6DRIVE 0 PWL(0 0 1200n 0 1200.2n {vdd})
XBUFNL6 NL6DRIVE 0 0 VDD VDD NL6 sky130_fd_sc_hd__buf_2
VPH5 PH5DRIVE 0 PWL(0 {vdd} 1400n {vdd} 1400.2n 0)
XBUFPH5 PH5DRIVE 0 0 VDD VDD PH5 sky130_fd_sc_hd__buf_2
VNL5 NL5DRIVE 0 PWL(0 0 1400n 0 1400.2n {vdd})
XBUFNL5 NL5DRIVE 0 0 VDD VDD NL5 sky130_fd_sc_hd__buf_2
VPH4 PH4DRIVE 0 PWL(0 {vdd} 1600n {vdd} 1600.2n 0)
XBUFPH4 PH4DRIVE 0 0 VDD VDD PH4 sky130_fd_sc_hd__buf_2
VNL4 NL4DRIVE 0 PWL(0 0 1600n 0 1600.2n {vdd})
XBUFNL4 NL4DRIVE 0 0 VDD VDD NL4 sky130_fd_sc_hd__buf_2
VPH3 PH3DRIVE 0 PWL(0 {vdd} 1800n {vdd} 1800.2n 0)
XBUFPH3 PH3DRIVE 0 0 VDD VDD PH3 sky130_fd_sc_hd__buf_2
VNL3 NL3DRIVE 0 PWL(0 0 1800n 0 1800.2n {vdd})
XBUFNL3 NL3DRIVE 0 0 VDD VDD NL3 sky130_fd_sc_hd__buf_2
VPH2 PH2DRIVE 0 PWL(0 {vdd} 2000n {vdd} 2000.2n 0)
XBUFPH2 PH2DRIVE 0 0 VDD VDD PH2 sky130_fd_sc_hd__buf_2
VNL2 NL2DRIVE 0 PWL(0 0 2000n 0 2000.2n {vdd})
XBUFNL2 NL2DRIVE 0 0 VDD VDD NL2 sky130_fd_sc_hd__buf_2
VPH1 PH1DRIVE 0 PWL(0 {vdd} 2200n {vdd} 2200.2n 0)
XBUFPH1 PH1DRIVE 0 0 VDD VDD PH1 sky130_fd_sc_hd__buf_2
VNL1 NL1DRIVE 0 PWL(0 0 2200n 0 2200.2n {vdd})
XBUFNL1 NL1DRIVE 0 0 VDD VDD NL1 sky130_fd_sc_hd__buf_2
VPH0 PH0DRIVE 0 PWL(0 {vdd} 2400n {vdd} 2400.2n 0)
XBUFPH0 PH0DRIVE 0 0 VDD VDD PH0 sky130_fd_sc_hd__buf_2
VNL0 NL0DRIVE 0 PWL(0 0 2400n 0 2400.2n {vdd})
XBUFNL0 NL0DRIVE 0 0 VDD VDD NL0 sky130_fd_sc_hd__buf_2

* arrays, the controls that do not move are tied to their start state
XDACP TOPP SAMPLE PH8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 0 0 0 0 0 0 0 0 0 VREF 0 VDD cdac
XDACN TOPN SAMPLE VDD VDD VDD VDD VDD VDD VDD VDD VDD NL8 NL7 NL6 NL5 NL4 NL3 NL2 NL1 NL0 VREF 0 VDD cdac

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
save v(topp) v(topn) v(xdacp.lsbtop) v(xdacn.lsbtop)
echo "dac: all weights"
tran 0.1n 2.6u 0 1n

* measure every weight's differential step
echo "dac: weight steps"
let differential = v(topp) - v(topn)
let steps = vector(9) * 0
let weight = 8
while weight >= 0
  let tswitch = 800e-9 + (8 - weight) * 200e-9
  let tbefore = tswitch - 1e-9
  let tafter = tswitch + 100e-9
  meas tran before FIND differential AT=$&tbefore
  meas tran after FIND differential AT=$&tafter
  let steps[weight] = before - after
  let stepmv = 1000 * steps[weight]
  echo "weight $&weight step $&stepmv mV"
  let weight = weight - 1
end

* reach and the LSB array against weight 4
let total = mean(steps) * 9
let reach = total * 512 / 511
let lsberror = 100 * (steps[3] / steps[4] / 0.5 - 1)
let lsbsumerror = 100 * ((steps[3] + steps[2] + steps[1] + steps[0]) / steps[4] / (15 / 16) - 1)
meas tran lsbtopmax MAX v(xdacn.lsbtop) from=600n to=2.6u
meas tran lsbtopmin MIN v(xdacp.lsbtop) from=600n to=2.6u
echo "reach_v = $&reach"
echo "lsb_weight_error_pct = $&lsberror"
echo "lsb_sum_error_pct = $&lsbsumerror"
echo "lsbtop_max_v = $&lsbtopmax"
echo "lsbtop_min_v = $&lsbtopmin"
.endc

.end
