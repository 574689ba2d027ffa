Comparator memory against the time since a preceding level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

* The memory is resolved to well under a microvolt of trip point.
.options reltol=1e-6

.param pre=0.1 vtest=0 delta=2n tehigh=1 window=30n
.param ts=120n

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* TE held high, or raised window before the strobe, falling as STROBE rises
* TE high at the start stands for the previous window, which left IBIAS holding
* the tail gate; the operating point then has the bias diode closed.
VTEPRE tea tep PWL(0 {(1 - tehigh)*vdd} 20n {(1 - tehigh)*vdd} 20.1n 0)
VTE tep 0 PWL(0 {tehigh*vdd} {ts - window} {tehigh*vdd} {ts - window + 0.1n} {vdd} {ts} {vdd} {ts + 0.1n} 0)
VST sta 0 PWL(0 0 {ts - 0.05n} 0 {ts + 0.05n} {vdd})
XBTE tea 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* sampling switch holds the 0.9 V common mode until 20 ns
VSMP smpa 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
VSMPB smpba 0 PWL(0 0 20n 0 20.2n {vdd})
XBSMP smpa 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
XBSMPB smpba 0 0 vdd vdd smpb sky130_fd_sc_hd__buf_2
VCM cm 0 0.9
XSNP cm smp inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPP cm smpb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNN cm smp inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPN cm smpb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bottom-plate drive: preceding level from 25 ns until delta before the strobe, then the test level
VBP botpa 0 PWL(0 0.5 25n 0.5 25.2n {0.5 + pre/2} {ts - delta} {0.5 + pre/2} {ts - delta + 0.2n} {0.5 + vtest/2})
VBN botna 0 PWL(0 0.5 25n 0.5 25.2n {0.5 - pre/2} {ts - delta} {0.5 - pre/2} {ts - delta + 0.2n} {0.5 - vtest/2})
RBP botpa botp 100
RBN botna botn 100

* array capacitance C_T of each side
XCTP inp botp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCTN inn botn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* comparator core, probed at its ports and its labelled net VALID
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* logic input as the decision's load
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
let failed = 0

* read the bias current
op
let ibias_ua = i(VIBIAS)*1e6
set ibiasval = "$&ibias_ua"
destroy all
let ibias_ua = $ibiasval
let failed = 0
if (ibias_ua lt 0.05) or (ibias_ua gt 5)
  echo "history_fit: bias current $&ibias_ua uA is not a live operating point"
  let failed = failed + 1
end
save v(cmp) v(vdd) v(strobe) v(xdut.valid)
let slowest = 0
echo "mode delta_ns window_ns pre_v trip_v resolution_v" > trips.tsv

* sweep the distance with TE held high, then with a 30 ns window
let firstmode = 0
let lastmode = 1
let mode = firstmode
while mode <= lastmode
  if mode = 0
    alterparam tehigh = 1
    set deltas = ( 10n 15n 20n 35n 50n )
  else
    alterparam tehigh = 0
    set deltas = ( 12n 20n )
  end
  let window = 30e-9
  alterparam window = 30n

  * bracket each trip point between the last distance's and zero
  let lastpos = -0.4
  let lastneg = 0.4
  foreach delta $deltas
    alterparam delta = $delta
    foreach pre 0.1 -0.1
      alterparam pre = $pre
      if $pre > 0
        let low = lastpos*1.05 - 20e-6
        let high = 2e-3
      else
        let low = -2e-3
        let high = lastneg*1.05 + 20e-6
      end
      let span = high - low
      let lowstart = low
      let highstart = high

      * bisect the test level, 12 steps
      let step = 0
      while step < 12
        let mid = (low + high)/2
        alterparam vtest = $&mid
        reset
        tran 0.05n 140n 0 0.1n
        let decision = -1
        let valid = -1
        let supply = -1
        meas tran decision find v(cmp) at=139n > /dev/null
        meas tran valid find v(xdut.valid) at=139n > /dev/null
        meas tran supply find v(vdd) at=10n > /dev/null

        * time the decision, from STROBE rising to VALID rising
        let middle = supply/2
        let strobed = -1
        let validated = -1
        meas tran strobed when v(strobe)=$&middle rise=1 > /dev/null
        meas tran validated when v(xdut.valid)=$&middle rise=1 from=$&strobed > /dev/null
        let delay = validated - strobed
        if (strobed < 0) or (validated < 0)
          let delay = -1
        end
        set decisionval = "$&decision"
        set validval = "$&valid"
        set supplyval = "$&supply"
        set delayval = "$&delay"
        destroy all
        let decision = $decisionval
        let valid = $validval
        let supply = $supplyval
        let delay = $delayval
        if (supply < 0.5) or (valid < 0.8*supply) or (delay le 0)
          echo "history_fit: mode $&mode delta $delta pre $pre step $&step no decision"
          let failed = failed + 1
        end
        if delay > slowest
          let slowest = delay
        end
        if (decision gt 0.2*supply) and (decision lt 0.8*supply)
          echo "history_fit: mode $&mode delta $delta pre $pre step $&step undecided output $&decision"
          let failed = failed + 1
        end
        if decision > supply/2
          let high = mid
        else
          let low = mid
        end
        let step = step + 1
      end

      * keep the trip point and check that it left the bracket's ends
      let trip = (low + high)/2
      let resolution = span/2^12
      if (trip lt lowstart + 2*resolution) or (trip gt highstart - 2*resolution)
        echo "history_fit: mode $&mode delta $delta pre $pre trip at the bracket's end"
        let failed = failed + 1
      end
      if $pre > 0
        let lastpos = trip
      else
        let lastneg = trip
      end
      let delta_ns = $delta * 1e9
      let window_ns = window * 1e9
      if mode = 0
        let window_ns = 0
      end
      echo "$&mode $&delta_ns $&window_ns $pre $&trip $&resolution" >> trips.tsv
      echo "history_fit: mode $&mode delta $delta pre $pre trip $&trip"
    end
  end
  let mode = mode + 1
end

let strobe_to_valid = slowest*1e9
echo "ibias_ua = $&ibias_ua"
echo "strobe_to_valid_ns = $&strobe_to_valid"
echo "failed_checks = $&failed"
.endc
.end
