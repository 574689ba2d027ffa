Comparator input noise estimate from .noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/latch.sp

* These figures are estimates from .noise at fixed bias points, because ngspice has
* no periodic noise analysis and its devices are silent in transient. The cells hold
* no poly resistors, so every noise source is a MOS device. The post script
* integrates the spectra that this deck writes.

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias current, standing in for the bias cell designed elsewhere
IBIAS vdd ibias DC 0.5u

* comparator at its on bias, TE high and the latch in reset
XBTE vdd 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
VINP inp 0 DC 0.9 AC 1
VINN inn 0 DC 0.9
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* latch alone at its decision bias, inputs at the preamplifier output common mode
* The clock is held high and the symmetric latch rests at its balance point, where
* .noise gives the input-referred density during integration.
VLCM lcm 0 DC 0.9
IBREP vdd ibrep DC 0.5u
XREP lcm lcm lref lrefn vdd 0 ibrep vdd 0 preamp
VLP lref linp DC 0 AC 1
VLN lref linn DC 0
XLAT linp linn vdd lq lqb lvalid vdd 0 latch

.control
set num_threads=1

* preamplifier noise spectra, integrated by the post script
noise v(xdut.outp, xdut.outn) VINP dec 20 1 10G
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata preamp_noise.tsv inoise_spectrum onoise_spectrum

* latch noise at its balance point, 1 Hz to 500 MHz
* The band is the noise bandwidth of a 1 ns integration window, shorter than the
* decision times of the latch bench. At the balance point the regeneration devices
* count as if they sat at the input. During integration they act only after the input
* pair has amplified the signal by about (gm/ID)*|Vtp|, taken as 3.5, so their share
* is divided by that gain while the input pair keeps its own.
noise v(xlat.outb, xlat.outa) VLP dec 20 1 500Meg 1
setplot noise4
let balance = inoise_total
let pair = sqrt(inoise_total.m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt^2)
let integration_gain = 3.5
let latch_own = sqrt(pair^2 + (balance^2 - pair^2)/integration_gain^2)*1e3
let balance = balance*1e3
set latchval = "$&latch_own"
set balanceval = "$&balance"

* record the latch figures for the post script
echo "latch_mv_rms latch_balance_mv_rms" > latch_noise.tsv
echo "$latchval $balanceval" >> latch_noise.tsv
.endc
.end
