Preamplifier gain, output common mode and time constant
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* TE held high and STROBE low through kit buffers
* EN is TE + STROBE !VALID, so the preamplifier is on and the latch rests in reset
* as its load. Only the ports and the labelled nets OUTP and OUTN are probed.
XBTE vdd 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* differential input, -1 mV stepping to +1 mV at 300 ns, 1 kohm source
VINP srcp 0 PWL(0 0.8995 300n 0.8995 300.2n 0.9005) AC 0.5
VINN srcn 0 PWL(0 0.9005 300n 0.9005 300.2n 0.8995) AC 0.5 180
RINP srcp inp 1k
RINN srcn inn 1k

XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* logic input as the decision's load
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
save v(xdut.outp) v(xdut.outn) i(VDDP) v(inp) i(VINP) i(VIBIAS)
tran 0.02n 600n

* measure before and after the step
let vd = v(xdut.outp) - v(xdut.outn)
meas tran before find vd at=295n
meas tran after find vd at=595n
meas tran cm find v(xdut.outp) at=295n
meas tran cmn find v(xdut.outn) at=295n
meas tran tail_a avg i(VDDP) from=200n to=295n
meas tran ibias_a avg i(VIBIAS) from=200n to=295n
let gain = (after - before)/2m
let out_cm = (cm + cmn)/2
let target = before + 0.632*(after - before)
meas tran t63 when vd=$&target rise=1 from=300.1n
let tau_ns = (t63 - 300.1n)*1e9
let tail_ua = -tail_a*1e6
echo "gain = $&gain"
echo "out_cm_v = $&out_cm"
echo "tau_ns = $&tau_ns"
echo "tail_ua = $&tail_ua"
let ibias_ua = ibias_a*1e6
echo "ibias_ua = $&ibias_ua"

* input capacitance per side for a differential signal, part of C_p
ac lin 1 1Meg 1Meg
let cin = imag(-i(VINP)/v(inp))/(2*pi*1e6)*1e15
echo "input_cap_ff = $&cin"
.endc
.end
