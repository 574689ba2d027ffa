* Bootstrap switch testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bootstrap.sp
.include ../cells/comparator.sp

.param tclock = {1/4.8e6}
* tight tolerances, the hold-mode drift is a few uV
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies
VVDD VDD 0 {vdd}
VCM CM 0 0.9

* sample timing, 13 cycles tracking and 11 holding, starting in hold
VCLOCK SAMPLEDRIVE 0 PULSE(0 {vdd} {11*tclock} 0.2n 0.2n {13*tclock} {24*tclock})
XBUFSAMPLE SAMPLEDRIVE 0 0 VDD VDD SAMPLE sky130_fd_sc_hd__buf_2

* full-scale near-Nyquist input, differential, through the converter's 1 kohm
VSINEP SOURCEP 0 SIN(0.9 0.5 87.5k)
VSINEN SOURCEN 0 SIN(0.9 -0.5 87.5k)
RSOURCEP SOURCEP IN 1k
RSOURCEN SOURCEN INN 1k

* switch pair on its own supply, XDUT is the one whose devices are checked for stress
VSWITCHSUPPLY SWITCHVDD 0 {vdd}
XDUT IN OUT SAMPLE SWITCHVDD 0 bootstrap
XDUTN INN OUTN SAMPLE SWITCHVDD 0 bootstrap

* top-plate loads
* cdac array as one MIM plate (1.27 pF at tt)
XCLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLOADN OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* comparator core, off as while tracking, fed by the bias cell
XLOADBIAS LOADIBIAS 0 VDD 0 bias
XLOADCMP OUT OUTN 0 0 LOADIBIAS LOADCMP VDD VDD 0 comparator

* SAMPLE load of the two cdac reset inverters and the top level's wire estimate
CWSAMPLE SAMPLE 0 20f
XMPCDACP CDACP SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNCDACP CDACP SAMPLE 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPCDACN CDACN SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNCDACN CDACN SAMPLE 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* on-resistance copy
* IN is ramped while tracking and 100 kohm draws about 10 uA through the switch
VRAMP RAMPIN 0 PWL(0 0.4 2u 0.4 12u 1.4 13u 1.4)
VCLOCKRON RONDRIVE 0 PWL(0 0 1u 0 1.0002u {vdd})
XBUFRON RONDRIVE 0 0 VDD VDD RONSAMPLE sky130_fd_sc_hd__buf_2
XRON RAMPIN RONOUT RONSAMPLE VDD 0 bootstrap
RRONLOAD RONOUT 0 100k

.control
set num_threads=1

* start from gmin stepping
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save v(in) v(out) v(outn) v(sample) i(vswitchsupply) v(rampin) v(ronout)
+ v(switchvdd) v(xdut.sampleb) v(xdut.sampled) v(xdut.sampledb) v(xdut.kick) v(xdut.kickb) v(xdut.normid) v(xdut.hold) v(xdut.gatelow) v(xdut.gate) v(xdut.boosttop) v(xdut.boostbot) v(xdut.passgate)
echo "bootstrap: transient, six conversions"
tran 0.2n 32.5u 0 2n

* on-resistance over 0.4 to 1.4 V
echo "bootstrap: on-resistance"
let ron = (v(rampin) - v(ronout)) * 100e3 / v(ronout)
meas tran ronmax MAX ron from=2.05u to=12u
meas tran ronmin MIN ron from=2.05u to=12u
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"

* worst stress of any device over the run
* No gate-to-channel or drain-to-source voltage may pass VDD + 0.1 V. The boosted nodes are so held
* to what the kit's own logic sees on the same supply, VDD across a gate between edges and Miller
* overshoots at them (the SAMPLE buffer's are printed). The rule follows VDD rather than the kit's
* 1.95 V rating, because at 1.98 V every 1.8 V device of the converter is already above that rating.
echo "bootstrap: device stress"
let vdd = v(switchvdd)
let vss = 0 * vdd
let sample = v(sample)
let input = v(in)
let output = v(out)
let sampleb = v(xdut.sampleb)
let sampled = v(xdut.sampled)
let sampledb = v(xdut.sampledb)
let kick = v(xdut.kick)
let kickb = v(xdut.kickb)
let normid = v(xdut.normid)
let hold = v(xdut.hold)
let gatelow = v(xdut.gatelow)
let gate = v(xdut.gate)
let boosttop = v(xdut.boosttop)
let boostbot = v(xdut.boostbot)
let passgate = v(xdut.passgate)
let gatestress = 0 * vdd
let channelstress = 0 * vdd

* gate to drain and gate to source
let s = abs(sample - sampleb)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sample - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sample - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampleb - sampled)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampleb - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampleb - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampled - sampledb)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampled - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampled - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kick - sampledb)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampledb - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(sampledb - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kick - kickb)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kick - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kick - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(normid - sample)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(hold - kick)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kick - normid)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(hold - sample)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gatelow - hold)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(hold - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(hold - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gate - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gatelow - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(boosttop - gate)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(boostbot - kickb)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kickb - vss)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(kickb - vdd)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gate - passgate)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(boosttop - passgate)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(boostbot - gate)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gate - input)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(passgate - sample)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(passgate - sampled)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(boostbot - sampled)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2
let s = abs(gate - output)
let gatestress = (gatestress + s + abs(gatestress - s)) / 2

* drain to source
let s = abs(sampleb - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(sampleb - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(sampled - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(sampled - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(sampledb - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(sampledb - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(kick - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(kick - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(kickb - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(kickb - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(normid - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(hold - normid)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(hold - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(gatelow - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(gatelow - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(gate - gatelow)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(boosttop - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(boostbot - vss)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(boosttop - gate)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(boostbot - input)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(passgate - vdd)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(boostbot - passgate)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2
let s = abs(input - output)
let channelstress = (channelstress + s + abs(channelstress - s)) / 2

meas tran vgcmax MAX gatestress from=0.1u to=32.5u
meas tran vdsmax MAX channelstress from=0.1u to=32.5u
meas tran vgcat MAX_AT gatestress from=0.1u to=32.5u
meas tran vdsat MAX_AT channelstress from=0.1u to=32.5u
echo "vgc_max_v = $&vgcmax"
echo "vds_max_v = $&vdsmax"
echo "worst gate stress at $&vgcat s, drain-source at $&vdsat s"
let margin = mean(vdd) + 0.1 - vgcmax
if vdsmax > vgcmax
  let margin = mean(vdd) + 0.1 - vdsmax
end
echo "stress_margin_v = $&margin"

* time spent beyond VDD + 0.1 V over the run, summed over its edges
let stress = (gatestress + channelstress + abs(gatestress - channelstress)) / 2
let limit = mean(vdd) + 0.1
let beyond = stress gt limit
meas tran overtime INTEG beyond from=0.1u to=32.5u
let overps = overtime * 1e12
echo "stress_over_ps = $&overps"

* steady stress and edge bumps
* Each SAMPLE edge opens a window from 1 ns before to 10 ns after it. Outside the windows the
* worst voltage is the steady one. Inside, each edge's peak and its time beyond VDD + 10 mV are kept,
* and bump_ps is the longest such time at one edge.
let tclock = 1/4.8e6
let near = 0 * vdd
let bump = 0
let bumptime = 0
let driverbump = 0
let nearby10 = stress gt (mean(vdd) + 0.01)
let edge = 0
while edge < 13
  let tedge = (12 * edge + 11) * tclock
  if edge % 2 = 1
    let tedge = (12 * edge + 12) * tclock
  end
  let tfrom = tedge - 1e-9
  let tto = tedge + 10e-9
  let near = near + (time gt tfrom) * (time lt tto)
  meas tran edgepeak MAX stress from=$&tfrom to=$&tto
  meas tran edgetime INTEG nearby10 from=$&tfrom to=$&tto
  meas tran samplehigh MAX sample from=$&tfrom to=$&tto
  meas tran samplelow MIN sample from=$&tfrom to=$&tto
  if edgepeak > bump
    let bump = edgepeak
  end
  if edgetime > bumptime
    let bumptime = edgetime
  end
  if samplehigh - mean(vdd) > driverbump
    let driverbump = samplehigh - mean(vdd)
  end
  if 0 - samplelow > driverbump
    let driverbump = 0 - samplelow
  end
  let edge = edge + 1
end
let steady = stress * (1 - near)
meas tran steadypeak MAX steady from=0.1u to=32.5u
let steadybeyond = steadypeak - mean(vdd)
let bumpbeyond = bump - mean(vdd)
let bumpps = bumptime * 1e12

* width of the worst bump, the longest time that one edge stays beyond half its height
let halfway = stress gt (mean(vdd) + bumpbeyond / 2)
let halfwidth = 0
let edge = 0
while edge < 13
  let tedge = (12 * edge + 11) * tclock
  if edge % 2 = 1
    let tedge = (12 * edge + 12) * tclock
  end
  let tfrom = tedge - 1e-9
  let tto = tedge + 10e-9
  meas tran edgehalf INTEG halfway from=$&tfrom to=$&tto
  if edgehalf > halfwidth
    let halfwidth = edgehalf
  end
  let edge = edge + 1
end
let bumphalfps = halfwidth * 1e12
echo "steady_beyond_vdd_v = $&steadybeyond"
echo "bump_beyond_vdd_v = $&bumpbeyond"
echo "bump_half_width_ps = $&bumphalfps"
echo "bump_ps = $&bumpps"
echo "sample_driver_bump_v = $&driverbump"

* supply power of the pair over two conversions
echo "bootstrap: power"
let supplypower = -i(vswitchsupply) * v(switchvdd)
meas tran energy INTEG supplypower from=7.2917u to=17.2917u
let poweruw = energy / 10e-6 * 1e6
echo "power_uw = $&poweruw"

* hold-mode feedthrough of the differential top-plate voltage
echo "bootstrap: hold-mode feedthrough"
let held = v(out) - v(outn)
let worst = 0
let window = 0
while window < 6
  let tstart = (24 * window + 24) * tclock + 30e-9
  let tstop = (24 * window + 35) * tclock - 10e-9
  meas tran start FIND held AT=$&tstart
  meas tran highest MAX held from=$&tstart to=$&tstop
  meas tran lowest MIN held from=$&tstart to=$&tstop
  let drift = highest - start
  if start - lowest > drift
    let drift = start - lowest
  end
  let driftuv = drift * 1e6
  echo "window $&window from $&tstart s drift $&driftuv uV"
  if drift > worst
    let worst = drift
  end
  let window = window + 1
end
let feedthrough = worst / (2.0 / 1024)
echo "feedthrough_lsb = $&feedthrough"
.endc

.end
