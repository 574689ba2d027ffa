* Bias loop gain and output current
.include ../cells/comparator.sp

vdd vdd 0 {vdd}
xbias ibias vdd vdd 0 bias

* comparator core as the mirror input
* The bias cell's output and the core's bias diode conduct only while TE is high,
* so TE is held high at both and the output runs as it does in each window. STROBE
* is low, and the preamplifier's inputs sit at the 0.9 V common mode.
vsense ibias load 0
vcommon common 0 0.9
XLOAD common common vdd 0 load loadcmp vdd vdd 0 comparator

* injections at the two diode nodes
* The loop stays closed. Each injection gives the transfer from one diode
* node to the other, and their product is the return ratio because the
* gates draw no current at 1 Hz.
iinjn 0 xbias.nbias dc 0 ac 1
iinjp 0 xbias.pbias dc 0 ac 0
iinjk 0 xbias.kick dc 0 ac 0

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter

* solve the operating point
op
let ibias_ua = i(vsense) * 1e6
let nbias_v = v(xbias.nbias)
let pbias_v = v(xbias.pbias)
let degen_mv = v(xbias.degen) * 1e3
let kick_v = v(xbias.kick)
echo ibias_ua = $&ibias_ua
echo nbias_v = $&nbias_v
echo pbias_v = $&pbias_v
echo degen_mv = $&degen_mv
echo kick_v = $&kick_v

* inject at nbias, then at pbias
ac lin 1 1 1
let forward = real(v(xbias.pbias) / v(xbias.nbias))
alter @iinjn[acmag] = 0
alter @iinjp[acmag] = 1
ac lin 1 1 1
let back = real(v(xbias.nbias) / v(xbias.pbias))
let loop_gain = ac1.forward * back
echo loop_gain = $&loop_gain

* estimate the start-up current from the kick node
* The sense device sits in deep triode, so its current is the kick voltage
* over the node's small-signal resistance.
alter @iinjp[acmag] = 0
alter @iinjk[acmag] = 1
ac lin 1 1 1
let startup_na = op1.kick_v / real(v(xbias.kick)) * 1e9
echo startup_na = $&startup_na
.endc

.end
