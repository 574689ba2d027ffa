Comparator input noise estimate from .noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/preamp.sp
.include ../cells/latch.sp
.include ../cells/bias.sp

* These figures are estimates from .noise at fixed bias points, because ngspice has
* no periodic noise analysis and its devices are silent in transient. The post script
* integrates the spectra that this deck writes.

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc vdd 0 bias
VIBIAS ibiasc ibias 0

* comparator at its on bias, TE high and the latch in reset
* Only the comparator's ports and its labelled nets OUTP and OUTN are probed, so the
* deck runs unchanged on the extracted core.
XBTE vdd 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
VINP inp 0 DC 0.9 AC 1
VINN inn 0 DC 0.9
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* schematic latch alone, clocked, inputs at the preamplifier output common mode
* The clock is held high and the symmetric latch rests at its balance point, where
* .noise gives the input-referred density during integration and the operating point
* gives the input pair's gm/ID and threshold. A replica preamplifier with its own bias
* cell sets the common mode. Both are schematic instances, included on their own so
* that they stay when the comparator above is an extracted, flat netlist.
VLCM lcm 0 DC 0.9
XBIASR ibrep vdd 0 bias
XREP lcm lcm lref lrefn vdd 0 ibrep vdd 0 preamp
VLP lref linp DC 0 AC 1
VLN lref linn DC 0
XLAT linp linn vdd lq lqb lvalid vdd 0 latch

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter

* operating points of the bias and the latch input pair
op
let ibias_ua = i(VIBIAS)*1e6
let out_cm_v = (v(xdut.outp) + v(xdut.outn))/2
let latch_cm_v = v(lref)
let pair_gm = (@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let pair_id = (abs(@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[id]))/2
let pair_gm_id = pair_gm/pair_id
let pair_vth_v = (abs(@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]) + abs(@m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]))/2
let pair_id_ua = pair_id*1e6
echo "ibias_ua = $&ibias_ua"
echo "out_cm_v = $&out_cm_v"
echo "latch_cm_v = $&latch_cm_v"
echo "pair_id_ua = $&pair_id_ua"
set gmidval = "$&pair_gm_id"
set vthval = "$&pair_vth_v"

* preamplifier noise spectra, integrated by the post script
noise v(xdut.outp, xdut.outn) VINP dec 20 1 10G
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata preamp_noise.tsv inoise_spectrum onoise_spectrum

* latch noise at its balance point, 1 Hz to 500 MHz
* The band is the noise bandwidth of a 1 ns integration window, shorter than the
* decision times of the latch bench. The post script divides the share of every
* device but the input pair by the integration gain.
noise v(xlat.outb, xlat.outa) VLP dec 20 1 500Meg 1
setplot noise4
let balance = inoise_total*1e3
let pair = sqrt(inoise_total.m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt^2)*1e3
set balanceval = "$&balance"
set pairval = "$&pair"

* record the latch figures for the post script
echo "latch_balance_mv_rms latch_pair_mv_rms pair_gm_id pair_vth_v" > latch_noise.tsv
echo "$balanceval $pairval $gmidval $vthval" >> latch_noise.tsv
.endc
.end
