Comparator history shift by bisection
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/comparator.sp
.include ../cells/bias.sp

.param pre=0.1 vtest=0 skew=0 tehigh=0
.param half=104.1667n start=40n

* supplies
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}

* bias cell, with a sense source on its output
XBIAS ibiasc te vdd 0 bias
VIBIAS ibiasc ibias 0

* mismatch flag, 1 in a mismatch sample
VMC mcflag 0 {MC_MM_SWITCH}

* clock phases through kit buffers
* TE covers the low half before each strobe and can fall early by skew, or stay high.
* The buffers fall faster than they rise, so 0.65 ns at the sources gives at least
* 0.5 ns at the comparator pins, printed as skew_applied_ns.
* TE high at the start stands for the previous window, which left IBIAS holding
* the tail gate; the operating point then has the bias diode closed.
VTEPRE tea tep PWL(0 {(1 - tehigh)*vdd} 20n {(1 - tehigh)*vdd} 20.1n 0)
VTE tep 0 PULSE({tehigh*vdd} {vdd} {start} 0.1n 0.1n {half - 0.1n - skew} {2*half})
VST sta 0 PULSE(0 {vdd} {start + half - 0.05n} 0.1n 0.1n {half - 0.1n} {2*half})
XBTE tea 0 0 vdd vdd te sky130_fd_sc_hd__buf_2
XBST sta 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* sampling switch holds the 0.9 V common mode until 20 ns
VSMP smpa 0 PULSE({vdd} 0 20n 0.2n 0.2n 1u 2u)
VSMPB smpba 0 PULSE(0 {vdd} 20n 0.2n 0.2n 1u 2u)
XBSMP smpa 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
XBSMPB smpba 0 0 vdd vdd smpb sky130_fd_sc_hd__buf_2
VCM cm 0 0.9
XSNP cm smp inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPP cm smpb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNN cm smp inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSPN cm smpb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bottom-plate drive: preceding trial from the first te, test trial from the second
VBP botpa 0 PWL(0 0.5 {start} 0.5 {start + 1n} {0.5 + pre/2} {start + 2*half} {0.5 + pre/2} {start + 1n + 2*half} {0.5 + vtest/2})
VBN botna 0 PWL(0 0.5 {start} 0.5 {start + 1n} {0.5 - pre/2} {start + 2*half} {0.5 - pre/2} {start + 1n + 2*half} {0.5 - vtest/2})
RBP botpa botp 100
RBN botna botn 100

* array capacitance C_T of each side
XCTP inp botp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCTN inn botn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Only the comparator's ports and its labelled net VALID are probed, so the deck
* runs unchanged on the extracted core.
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator

* logic input as the decision's load
XLOAD cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* solve operating points by gmin stepping from the start
* The kit's res_xhigh_po can give a false operating point with its bodies near
* 160 V, and ngspice's first direct Newton solve found one in some mismatch samples.
option noopiter
set appliedval = "0"
let shifts = vector(3)
let trips = vector(6)
let failed = 0
let variant = 0
let slowest = 0

* read the bias current and the mismatch flag
op
let ibias_ua = i(VIBIAS)*1e6
let sample = v(mcflag)
set ibiasval = "$&ibias_ua"
set sampleval = "$&sample"
destroy all
let ibias_ua = $ibiasval
let sample = $sampleval
save v(cmp) v(vdd) v(te) v(strobe) v(xdut.valid)
if (ibias_ua lt 0.05) or (ibias_ua gt 5)
  echo "history: bias current $&ibias_ua uA is not a live operating point"
  let failed = failed + 1
end

* run the nominal, TE-held-high and skewed cases, the nominal alone in a mismatch sample
set modes = ( nominal te_high skew )
if sample > 0.5
  set modes = ( nominal )
end
foreach mode $modes
  if variant = 1
    alterparam tehigh = 1
    alterparam skew = 0
  else
    alterparam tehigh = 0
  end
  if variant = 2
    alterparam skew = 0.65n
  end
  let side = 0
  foreach pre 0.1 -0.1
    alterparam pre = $pre
    let low = -19.7m
    let high = 20.3m

    * bisect the test input, 13 steps
    let step = 0
    while step < 13
      let mid = (low + high)/2
      alterparam vtest = $&mid
      reset

      * A StrongARM near balance is not regenerated, or decides wrongly, when ngspice
      * takes long steps or restarts its integration at a train of breakpoints, so the
      * step is held at 0.1 ns. 0.3 ns moved the trip point at tt.
      tran 0.1n 380n
      let first = -1
      let second = -1
      let supply = -1
      let valid1 = -1
      let valid2 = -1
      meas tran first find v(cmp) at=240n > /dev/null
      meas tran second find v(cmp) at=375n > /dev/null
      meas tran valid1 find v(xdut.valid) at=240n > /dev/null
      meas tran valid2 find v(xdut.valid) at=375n > /dev/null
      meas tran supply find v(vdd) at=10n > /dev/null

      * time each strobe's decision, from STROBE rising to VALID rising
      let middle = supply/2
      let strobe1 = -1
      let strobe2 = -1
      let rise1 = -1
      let rise2 = -1
      meas tran strobe1 when v(strobe)=$&middle rise=1 > /dev/null
      meas tran strobe2 when v(strobe)=$&middle rise=2 > /dev/null
      meas tran rise1 when v(xdut.valid)=$&middle rise=1 from=$&strobe1 > /dev/null
      meas tran rise2 when v(xdut.valid)=$&middle rise=1 from=$&strobe2 > /dev/null
      let delay1 = rise1 - strobe1
      let delay2 = rise2 - strobe2
      if (strobe1 < 0) or (strobe2 < 0) or (rise1 < 0) or (rise2 < 0) or (rise1 > strobe2)
        let delay1 = -1
      end

      * record the applied skew once
      if (variant = 2) and (step = 0)
        meas tran tefall when v(te)=$&middle fall=1 from=30n > /dev/null
        meas tran strise when v(strobe)=$&middle rise=1 > /dev/null
        let applied = (strise - tefall)*1e9
        set appliedval = "$&applied"
      end
      set firstval = "$&first"
      set secondval = "$&second"
      set supplyval = "$&supply"
      set valid1val = "$&valid1"
      set valid2val = "$&valid2"
      set delay1val = "$&delay1"
      set delay2val = "$&delay2"
      destroy all
      let first = $firstval
      let second = $secondval
      let supply = $supplyval
      let valid1 = $valid1val
      let valid2 = $valid2val
      let delay1 = $delay1val
      let delay2 = $delay2val

      * check both decisions before using them
      if (supply < -0.5) or (first < -0.5) or (valid1 < -0.5) or (valid2 < -0.5)
        let failed = failed + 1
      end
      if second < -0.5
        echo "history: $mode pre=$pre step $&step measure failed"
        let failed = failed + 1
      end
      if (valid1 lt 0.8*supply) or (valid2 lt 0.8*supply)
        echo "history: $mode pre=$pre step $&step VALID low after a strobe"
        let failed = failed + 1
      end
      if (delay1 le 0) or (delay2 le 0)
        echo "history: $mode pre=$pre step $&step VALID did not rise after each strobe"
        let failed = failed + 1
      end
      if delay1 > slowest
        let slowest = delay1
      end
      if delay2 > slowest
        let slowest = delay2
      end
      let firstbit = first gt supply/2
      let wanted = $pre gt 0
      if firstbit <> wanted
        echo "history: $mode pre=$pre preceding decision wrong"
        let failed = failed + 1
      end
      let levelok = (second lt 0.2*supply) or (second gt 0.8*supply)
      if levelok = 0
        echo "history: $mode pre=$pre step $&step undecided output $&second"
        let failed = failed + 1
      end
      if second > supply/2
        let high = mid
      else
        let low = mid
      end
      echo "history: $mode pre=$pre step $&step vtest=$&mid cmp=$&second"
      let step = step + 1
    end

    * trip point must lie inside the search range
    let trip = (low + high)/2
    if (trip lt -19.6m) or (trip gt 20.2m)
      echo "history: $mode pre=$pre trip point outside the search range"
      let failed = failed + 1
    end
    let trips[2*variant + side] = trip
    let side = side + 1
  end
  let shifts[variant] = abs(trips[2*variant] - trips[2*variant + 1])*1e3
  let variant = variant + 1
end

* report, spoiling the figures if any run failed
let strobe_to_valid = slowest*1e9
if failed > 0
  echo "history: $&failed failed checks"
  let shifts = shifts + 1000
  let strobe_to_valid = 1000
end
let shift = shifts[0]
let shift_te = shifts[1]
let shift_skew = shifts[2]
let trip_pos = trips[0]*1e3
let trip_neg = trips[1]*1e3
* nominal trip point, the mean of the two histories' trip points
let trip_mv = (trip_pos + trip_neg)/2 + 1000*(failed gt 0)
echo "ibias_ua = $&ibias_ua"
echo "trip_after_pos_mv = $&trip_pos"
echo "trip_after_neg_mv = $&trip_neg"
echo "trip_mv = $&trip_mv"
echo "shift_mv = $&shift"
echo "strobe_to_valid_ns = $&strobe_to_valid"
if sample < 0.5
  echo "shift_te_high_mv = $&shift_te"
  echo "shift_skew_mv = $&shift_skew"
  echo "skew_applied_ns = $appliedval"
end
let resolution = 40/2^13
echo "resolution_mv = $&resolution"
echo "failed_checks = $&failed"
.endc
.end
