Elmtap sine: 237 kHz at -3 dBFS converted on transistors, logic in d_cosim, two samples a run
* The converter and sources of benches/converter_harness.sp (elmtap_core on transistors, the
* logic in d_cosim through sg13g2 cells, cold start, 1 kOhm inputs, 50 Ohm references, 100 Ohm
* clock with 1 ns edges); the input is a sine of 237 kHz. Eight conversions of the same sine in
* two parts (signoff's parameter part): part 1 converts samples 1..4, part 2 samples 5..8 (its
* source runs 8 us ahead); a part in two runs of two (the parameter half: the second run's
* source 4 us ahead of the first's), each from its own cold start.
* Phase: 237 kHz is 0.474 of a cycle a conversion, so the samples alternate in sign and drift
* by 0.164 rad a conversion (modulo pi); phase0 starts them at 1.35 rad, and the eight then span
* |sin| from 0.98 (part 1) down to 0.2 (part 2), both signs in each part.
* Amplitude: -3 dBFS of the converter's own full scale +-alpha*vref (alpha about 0.93, so
* +-0.837 V): 0.707 * 0.837 = 0.592 V peak, differential, about a 0.45 V common mode.
* Writes conversions.txt. The bench (benches/sine_bench.py) runs a part's two halves side by side
* and fits the least-squares line through the part's samples' ideal values (the sine at each end
* of track) and prints fit_error_lsb (benches/sine_figures.py).
.include $ROOT/benches/converter_harness.sp
.param part=1
.param half=1
.param amp=0.592 fsig=237k phase0=-0.23 toff={(part-1)*8u + (half-1)*4u}
.param phase_deg={(phase0 + 2*3.14159265358979*fsig*toff)*180/3.14159265358979}

Vinp vinp_s 0 sin(0.45 {amp/2} {fsig} 0 0 {phase_deg})
Vinn vinn_s 0 sin(0.45 {-amp/2} {fsig} 0 0 {phase_deg})

* largest step 1 ns (ngspice's default is the print step); edges are resolved by the
* truncation-error control
.tran 1n 4.6u

.csparam nconv=2 amp={amp} fsig={fsig} phase0={phase0} toff={toff}
* ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when it
* holds XSPICE devices (here the logic's bridges); xtrtol keeps the default that the decks without
* them run at: a third fewer Newton iterations and 40 % less time, same codes (docs/benches.md)
.control
set xtrtol=7
run
echo "# sine.sp: sine amplitude frequency phase time-offset; then read_conversions.ctl's lines" > conversions.txt
echo "sine $&amp $&fsig $&phase0 $&toff" >> conversions.txt
.endc
.include $ROOT/benches/read_conversions.ctl
.end
