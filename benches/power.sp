Whole-circuit power with the logic on transistors
.include ../cells/goldcrest_sar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/synth/sar_ctrl.sp
.include drivers.inc

.param tclk = {1/4.8meg}
.param fin = 87.5k
.param amplitude = 0.944
.param release = {0.5u + tclk/4}

* separate supplies, so that each share is measured apart
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDD vddd 0 {vdd}
VREFSOURCE vrefsource 0 {vref}
RREF vrefsource vref 100

* clock and reset through 50 ohm
VCLK clksource 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
RCLK clksource clk 50
VRST rstsource 0 pulse(0 {vdd} {release} 0.3n 0.3n 1 2)
RRST rstsource rst_n 50

* synthesized SAR control on the kit's transistors
XLOGIC clk rst_n cmp a_sample a_te a_strobe
+ a_ph8 a_ph7 a_ph6 a_ph5 a_ph4 a_ph3 a_ph2 a_ph1 a_ph0
+ a_pl8 a_pl7 a_pl6 a_pl5 a_pl4 a_pl3 a_pl2 a_pl1 a_pl0
+ a_nh8 a_nh7 a_nh6 a_nh5 a_nh4 a_nh3 a_nh2 a_nh1 a_nh0
+ a_nl8 a_nl7 a_nl6 a_nl5 a_nl4 a_nl3 a_nl2 a_nl1 a_nl0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done
+ vddd 0 sar_ctrl

* differential sine through 1 kohm on each side
VINP inpsource 0 sin(0.9 {amplitude/2} {fin})
VINN innsource 0 sin(0.9 {-amplitude/2} {fin})
RINP inpsource inp 1k
RINN innsource inn 1k

.control
set num_threads=1
let tclk = 1/4.8e6
let start = 5 * tclk + 24 * tclk
let stop = start + 48 * tclk
let run = stop + 20e-9
save v(vdd) v(vddp) v(vddd) v(vref) v(vrefsource) v(done) vdd#branch vddp#branch vddd#branch vrefsource#branch
tran 1n $&run 0 5n

* average each supply's power over two conversions after the first
let analog = -v(vdd) * vdd#branch
let preamp = -v(vddp) * vddp#branch
let logic = -v(vddd) * vddd#branch
let reference = -v(vrefsource) * vrefsource#branch
meas tran analog_w avg analog from=$&start to=$&stop > /dev/null
meas tran preamp_w avg preamp from=$&start to=$&stop > /dev/null
meas tran logic_w avg logic from=$&start to=$&stop > /dev/null
meas tran reference_w avg reference from=$&start to=$&stop > /dev/null
let analog_uw = analog_w * 1e6
let preamp_uw = preamp_w * 1e6
let logic_uw = logic_w * 1e6
let reference_uw = reference_w * 1e6
let total_uw = analog_uw + preamp_uw + logic_uw + reference_uw
echo analog_uw = $&analog_uw
echo preamp_uw = $&preamp_uw
echo logic_uw = $&logic_uw
echo reference_uw = $&reference_uw
echo total_uw = $&total_uw
.endc
.end
