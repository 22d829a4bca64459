Elmtap comparator offset: input offset at D9's and D8's common modes, one session
* One comparator, its inputs on 0.43 pF (the top plates) through 1 kOhm from the bench's sources,
* clock 8 MHz through 100 Ohm with 1 ns edges, outputs loaded by 10 fF. Each trial is one short
* run from the operating point (the comparator in reset, its SR latch holding outn) to one
* decision, read 34 ns after the clock rises. The input offset at each common mode is the
* differential input at which the decision flips, found by bisection over +-30 mV (16 trials,
* 1 uV). The run keeps its mismatch draw across alterparam and reset, so both common modes see
* the same devices.
* Prints offset_d9_mv (common mode 0.45 V, D9's), offset_d8_mv (0.70 V, D8's highest) and
* offset_change_lsb = |offset_d8 - offset_d9| / 1.758 mV (the DNL share of the comparator at
* codes 255/256 and 767/768; design target 0.2 LSB at 3 sigma).
.param cm=0.45 vod=0
Vdd vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 5n 1n 1n 61.5n 125n)
Rck ck0 clk 100
Vp sp 0 {cm+vod/2}
Vn sn 0 {cm-vod/2}
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 0.43p
Cn inn 0 0.43p
X1 inp inn clk outp outn vdd 0 comparator
XC1 outp 0 cparasitic c=10f
XC2 outn 0 cparasitic c=10f
.ic v(outp)=0 v(outn)={vdd}
.save outp
.tran 20p 40n
.csparam vdd={vdd}
.control
* vectors belong to the plot of the run that made them: the search keeps its state in variables
let h = vdd/2
set half = "$&h"
set ok = 1
foreach c 0.45 0.70
  alterparam cm = $c
  * both ends of the span must decide their own way
  alterparam vod = -0.03
  reset
  run
  let op = 2*vdd
  meas tran op find v(outp) at=39n
  if op > $half
    set ok = 0
    echo "cm $c: -30 mV decided P: offset outside the span"
  end
  alterparam vod = 0.03
  reset
  run
  let op = -1
  meas tran op find v(outp) at=39n
  if op < $half
    set ok = 0
    echo "cm $c: +30 mV decided N: offset outside the span"
  end
  set lo = -0.03
  set hi = 0.03
  let n = 0
  repeat 16
    let mid = ($lo + $hi)/2
    set m = "$&mid"
    alterparam vod = $m
    reset
    run
    let op = -1
    meas tran op find v(outp) at=39n
    if op < 0
      set ok = 0
    end
    if op > $half
      set hi = $m
    else
      set lo = $m
    end
  end
  let mid = ($lo + $hi)/2
  if $c = 0.45
    set off9 = "$&mid"
  else
    set off8 = "$&mid"
  end
end
if $ok = 1
  let d9 = $off9*1e3
  let d8 = $off8*1e3
  let ch = abs($off8 - $off9)/(1.8/1024)
  echo offset_d9_mv = $&d9
  echo offset_d8_mv = $&d8
  echo offset_change_lsb = $&ch
else
  echo "a trial failed: no figures"
end
.endc
.end
