Comparator input noise estimate from .noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/latch.sp
.include ../cells/bias.sp

* These figures are estimates from .noise at fixed bias points, because ngspice has
* no periodic noise analysis and its devices are silent in transient. The post script
* integrates the spectra that this deck writes.

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* comparator with TE held high, STROBE set in the control section
* Only the ports, the labelled nets OUTP and OUTN, and the StrongARM outputs are
* probed. The drawing does not label OUTA and OUTB, and the extracted netlist keeps
* their schematic names. The post script reads the core's devices from the run
* folder's netlist.
VSTA sta 0 DC 0
XBTE vdd 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
VINP inp 0 DC 0.9 AC 1
VINN inn 0 DC 0.9
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* schematic latch, clocked, inputs at the core's output common mode
* Only its operating point is used. gm/ID and |Vth| of the input pair are device
* quantities, and the extracted core's devices are renumbered, so they cannot be
* read there by name. Its noise does not reach the core's outputs.
VLCM lcm 0 DC 0.9
XLAT lcm lcm vdd lq lqb lvalid vdd 0 latch


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter

* operating point of the preamplifier with the latch in reset
op
let supply = v(vdd)
let ibias_ua = i(VIBIAS)*1e6
let out_cm_v = (v(xdut.outp) + v(xdut.outn))/2
echo "ibias_ua = $&ibias_ua"
echo "out_cm_v = $&out_cm_v"
set supplyval = "$&supply"
set cmval = "$&out_cm_v"
set ibiasval = "$&ibias_ua"

* input pair of the schematic latch at that common mode
alter VLCM dc = $cmval
op
let pair_gm = (@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let pair_id = (abs(@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[id]))/2
let pair_gm_id = pair_gm/pair_id
let pair_vth_v = (abs(@m.xlat.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]) + abs(@m.xlat.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]))/2
let pair_id_ua = pair_id*1e6
echo "pair_id_ua = $&pair_id_ua"
set gmidval = "$&pair_gm_id"
set vthval = "$&pair_vth_v"

* preamplifier noise with the latch in reset, through the te window
* Each noise analysis leaves its integrated plot current and its spectra one before it.
noise v(xdut.outp, xdut.outn) VINP dec 20 1 10G
setplot previous
wrdata preamp_noise.tsv inoise_spectrum onoise_spectrum

* clock the latch, TE and STROBE high with equal inputs
* The symmetric StrongARM then rests at its balance point, where .noise gives the
* density during integration. Either way of solving can land in a decided state
* instead: gmin stepping did on the schematic core at fast_hot, and source stepping
* on the extracted core at slow_cold. Source stepping is tried when gmin stepping
* fails, and the noise runs below repeat the solve that found the balance.
alter VSTA dc = $supplyval
op
let imbalance = abs(v(xdut.xlat.outb) - v(xdut.xlat.outa))
let level = v(xdut.xlat.outa)/$supplyval
if (imbalance gt 0.01) or (level lt 0.1) or (level gt 0.9)
  echo "noise: gmin stepping found a decided latch, trying source stepping"
  option gminsteps=0
  op
end
let balance_ibias_ua = i(VIBIAS)*1e6
set balanceibiasval = "$&balance_ibias_ua"
let balance_cm_v = (v(xdut.outp) + v(xdut.outn))/2
let balance_outa_v = v(xdut.xlat.outa)
let balance_offset_mv = (v(xdut.xlat.outb) - v(xdut.xlat.outa))*1e3
set balancecmval = "$&balance_cm_v"
set outaval = "$&balance_outa_v"
set offsetval = "$&balance_offset_mv"

* preamplifier gain at the balance point, on the grid of the latch run
* The band is the noise bandwidth of a 1 ns integration window, shorter than the
* decision times of the latch bench.
noise v(xdut.outp, xdut.outn) VINP dec 20 1 500Meg
setplot previous
wrdata preamp_balance.tsv inoise_spectrum onoise_spectrum

* every device's density at the StrongARM outputs
* The post script refers the latch's devices to OUTP - OUTN, keeps the input pair's
* share and divides the rest by the integration gain.
noise v(xdut.xlat.outb, xdut.xlat.outa) VINP dec 20 1 500Meg 1
setplot previous
wrdata latch_balance.tsv all

* record the operating point for the post script
echo "pair_gm_id pair_vth_v supply_v ibias_ua balance_ibias_ua balance_cm_v balance_outa_v balance_offset_mv" > latch_noise.tsv
echo "$gmidval $vthval $supplyval $ibiasval $balanceibiasval $balancecmval $outaval $offsetval" >> latch_noise.tsv
.endc
.end
