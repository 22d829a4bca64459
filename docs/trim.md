# Trim: the bridge code

The split array's bridge is trimmed by a bank of four binary shunts on each LSB node (1/8, 1/4,
1/2, 1 Cu; docs/cdac.md). Both sides take one code, TRIM[3:0], registered by the logic and changed
only while tracking. The code is found at typical (1.2 V, 27 C) and held at every corner; it is
committed in trim/trim_code.sp, which every bench includes.

**What is measured.** Each side's carry error, the error of the step where the LSB sub-array hands
over to b5:

    e = 32 (w(b5) - w(b4..b0)) / w(b5) - 1   LSB

In this switching scheme it lands on the codes 64j - 1 / 64j (model/README.md): code 64j - 1 is
decided with the P side's LSB sub-array moved, code 64j with the N side's (the carry deck,
benches/gen_carry.py). **The pick:** the code with the smallest largest error of the two sides,
max(|e_P|, |e_N|); of equal ones, the lowest code.

## In CI: the `trim` bench (R26)

`signoff/elmtap.toml`, bench `trim` (command `python3 benches/trim.py`; cells sampler, cdac,
trim_switches, driver, comparator), row `trim_code_change`: code_change = 0 at tt. One run:

1. **Weights session** (benches/trim_weights.sp after the corner's $SIGNOFF_HEADER and the cells'
   $SIGNOFF_NETLIST, so the array is the extracted layout): the weights bench's circuit
   (benches/weights.sp: the array, its two banks of trim switches on the kit's devices, the LSB
   nodes held at vref/2 until 4 ns), one 67 ns transient a code, the 16 codes in one ngspice
   session by alterparam and reset. Each side's e at each code.
2. **Pick** as above.
3. **Confirming run**: the converter's carry deck (benches/gen_carry.py's deck, the one committed
   as benches/carry.sp, with the chosen code held as a parameter in place of the include of
   trim/trim_code.sp): samplers, array, trim switches, drivers and the clocked comparator on
   transistors, conversions of codes 64, 959, 63 and 960; carry_error_lsb = the largest
   |width - 1| of the four.

It prints each code's errors, `chosen_code`, `committed_code`, `code_change` (chosen minus
committed), `chosen_largest_error_lsb`, the confirming run's widths and `carry_error_lsb`, and
exits non-zero with no figure if a simulation fails or an output line is missing or garbled. It
writes only into its run folder ($SIGNOFF_DIR) and reads no other bench's results.

Why tt only: production trims each die at 1.2 V and 27 C; the code is then fixed, and the other
corners' rows (carry, cdac_carry) judge the committed code there.

**Time** (one run, one core; measured on this machine with other work beside it, not yet in a CI
run): `make trim`, 2026-12-25, 14:02 to 14:12 UTC, under /usr/bin/time: 590.8 s wall, 590.5 s user,
so 9.8 core minutes, of which the weights session 1.2 minutes and the carry run 8.6. The first
`make trim` (13:11 to 13:21) took 9.4 minutes wall (1.1 and 8.3). The carry deck took 5.7 to 6.0
minutes a run in the last CI run (docs/benches.md), so in CI the bench should take about
7 core minutes. Either way it is over the aim of 6 core minutes: the confirming carry run alone
is about that long, and the weights session adds about a minute (16 codes; reset re-reads the
netlist at each).

## Make targets

| target | does | time |
|---|---|---|
| `make trim` | `signoff sim signoff/elmtap.toml trim --corner tt --out build/trim/run`, then `trim/gen_trim_code.py` writes trim/trim_code.sp from the bench's output (log: build/trim/run/spec/trim/tt/command.log). signoff sim exits 1 when the code moves (the row misses); the generator writes only from a complete log whose pick it repeats. | as the bench: 9.8 core minutes here |
| `make trim-carry-sweep` | the carry deck (benches/carry.sp) at each of the 16 codes, tt: `signoff sim signoff/elmtap.toml carry --corner tt --at trim_code=0,...,15 -j $(SWEEP_J)` (SWEEP_J = 2), then `trim/carry_sweep.py` writes the table to build/trim/carry_sweep.md. Outside CI. | 16 runs of about 6 (CI) to 8 (here) core minutes: 126 core minutes on 2026-12-25 |
| `make trim-sweep` | the weights bench without mismatch at codes 0, 15 and the committed code (build/trim/weights/) | under a minute |

trim/trim_code.sp is generated: its first lines name `make trim` and trim/gen_trim_code.py and
hold the figures of the run that wrote it. Do not edit it by hand.

## Figures

**The run that now writes trim/trim_code.sp:** the bench of `make trim` (`signoff sim
signoff/elmtap.toml trim --corner tt`, then trim/gen_trim_code.py), 2026-12-25, with b5's unit at
5.68 um and the bridge at 5.99 um (docs/layout.md): code 8 chosen again, largest error 0.0152 LSB
(P -0.0138, N -0.0151 at code 8; codes 0 and 15 -0.844 / -0.845 and +0.643 / +0.642), the
confirming carry run 0.133 LSB (widths 0.880, 0.867, 1.079, 1.092); the file holds its table. The
CI run of adcb467 found the same (code_change 0, 0.0152, 0.1333).

**The run before it,** with b5 at 5.7 um and the bridge at 6.01 um: `make trim` (`signoff sim
signoff/elmtap.toml trim --corner tt --out build/trim/run`), 2026-12-25, on commit b50793c; the
extracted array (Magic,
capacitance only), every other block its schematic, transistors. Carry error of each side at the
64j transitions, LSB (weights session):

| code | P | N | | code | P | N |
|---|---|---|---|---|---|---|
| 0 | -0.8258 | -0.8273 | | 8 | +0.0036 | +0.0023 |
| 1 | -0.7354 | -0.7368 | | 9 | +0.0896 | +0.0881 |
| 2 | -0.6246 | -0.6259 | | 10 | +0.1948 | +0.1935 |
| 3 | -0.5401 | -0.5415 | | 11 | +0.2750 | +0.2737 |
| 4 | -0.4081 | -0.4096 | | 12 | +0.3905 | +0.3890 |
| 5 | -0.3148 | -0.3162 | | 13 | +0.4791 | +0.4777 |
| 6 | -0.2119 | -0.2134 | | 14 | +0.5770 | +0.5756 |
| 7 | -0.1246 | -0.1261 | | 15 | +0.6601 | +0.6587 |

Chosen code 8 (largest error 0.0036 LSB), the committed code: code_change 0. Codes 0, 8 and 15
agree with cdac_carry's figures at tt to 1e-3 (docs/cdac.md). Steps between neighbouring codes
0.080 to 0.132 LSB (7 to 8: 0.128; 8 to 9: 0.086). Confirming carry run at code 8, on the
converter: widths of codes 64, 959, 63, 960 = 0.899, 0.888, 1.103, 1.111 LSB, carry_error_lsb
0.112 (row carry: at most 0.5; design target 0.2). The widths' spread, 0.89 against 1.11, is the
difference between a side shifted and not (63 and 960 are decided on the shifted side), which
the trim cannot correct; each side's mean, (63 + 959)/2 and (64 + 960)/2, is 0.995 and 1.005.
(The CI run of 7d422a6 read 0.096, docs/benches.md; the comparator's delayed reset and
kick-cancelling capacitors, c78fc76, are the only circuit change since.)

**The 16-code carry sweep on the converter** (R26's record): the command of
`make trim-carry-sweep`, run on 2026-12-25 in three parts so that the trim bench could run beside
it on two cores: codes 0 to 3 with -j 2 (the whole sweep was started and stopped after code 3,
12:54 to 13:11 UTC), codes 4 to 9 and 10 to 15 with -j 1 each (`--at trim_code=4,...,9`,
`--at trim_code=10,...,15`, 13:11 to 14:15); the table by `python3 trim/carry_sweep.py` over the
three output folders. benches/carry.sp at each code, tt, extracted array, every other block its
schematic, transistors. Widths in LSB; e_P = (w(63) + w(959))/2 - 1 and e_N = (w(64) + w(960))/2 - 1,
each side's mean over one shifted and one unshifted conversion.

| code | width 64 | width 959 | width 63 | width 960 | carry_error_lsb | e_P | e_N |
|---|---|---|---|---|---|---|---|
| 0 | 0.092 | 0.076 | 0.266 | 0.280 | 0.924 | -0.829 | -0.814 |
| 1 | 0.217 | 0.168 | 0.355 | 0.368 | 0.832 | -0.739 | -0.707 |
| 2 | 0.328 | 0.276 | 0.461 | 0.474 | 0.724 | -0.632 | -0.599 |
| 3 | 0.410 | 0.359 | 0.543 | 0.556 | 0.641 | -0.549 | -0.517 |
| 4 | 0.542 | 0.488 | 0.669 | 0.682 | 0.512 | -0.422 | -0.388 |
| 5 | 0.635 | 0.577 | 0.751 | 0.768 | 0.423 | -0.336 | -0.298 |
| 6 | 0.691 | 0.674 | 0.858 | 0.910 | 0.326 | -0.234 | -0.200 |
| 7 | 0.777 | 0.763 | 0.981 | 0.993 | 0.237 | -0.128 | -0.115 |
| 8 | 0.899 | 0.888 | 1.103 | 1.111 | 0.112 | -0.005 | +0.005 |
| 9 | 0.983 | 1.011 | 1.187 | 1.199 | 0.199 | +0.099 | +0.091 |
| 10 | 1.086 | 1.115 | 1.288 | 1.296 | 0.296 | +0.201 | +0.191 |
| 11 | 1.164 | 1.192 | 1.365 | 1.378 | 0.378 | +0.278 | +0.271 |
| 12 | 1.315 | 1.303 | 1.475 | 1.488 | 0.488 | +0.389 | +0.402 |
| 13 | 1.402 | 1.390 | 1.561 | 1.574 | 0.574 | +0.476 | +0.488 |
| 14 | 1.498 | 1.485 | 1.652 | 1.668 | 0.668 | +0.569 | +0.583 |
| 15 | 1.578 | 1.563 | 1.735 | 1.748 | 0.748 | +0.649 | +0.663 |

- Code 8 has the smallest carry_error_lsb (0.112) and the smallest max(|e_P|, |e_N|) (0.005):
  the converter and the weights session pick the same code. The carry row (at most 0.5 LSB) is
  met at codes 5 to 12 at tt.
- The converter's e_P and e_N follow the weights session's P and N within 0.030 LSB at every code
  (mean difference 0.008 on P, 0.013 on N).
- Code 8's run gives the confirming run's figures to every digit printed (0.11219), so the trim
  bench's deck, composed from gen_carry's deck with the code as a parameter, is the carry deck.
- Each run took 7.6 to 8.2 minutes wall (one core), about 126 core minutes for the 16 codes; the
  stopped start lost about 5 core minutes more (codes 4 and 5 begun).

## Production trim (datasheet text)

**Bridge trim, TRIM[3:0].** Each die is trimmed once, at VDD = 1.2 V and 27 C, with Vref = 0.9 V
and Vref/2 = 0.45 V, CLK at 8 MHz (500 kS/s) and the inputs at 0.45 V common mode. TRIM[3:0] is
read while the converter tracks, so a new code holds from the next conversion on.

1. For each trim code T = 0 to 15: set TRIM[3:0] = T; apply a slow, linear differential ramp from
   -0.80 V to +0.80 V (output codes about 16 to 1008) so that each output code is hit at least
   128 times (about 131,000 conversions, 0.27 s a code); count the conversions of each output
   code, H(k).
2. The width of code k, in LSB: W(k) = H(k) / Hm(k), Hm(k) being the mean count of the 62 codes
   64j - 32 to 64j + 31 other than 64j - 1 and 64j, for the j that k belongs to. (The ramp's
   slope and the converter's gain drop out.)
3. Over j = 1 to 15 except 4, 8 and 12 (codes 255/256, 511/512 and 767/768 also carry errors that
   the trim does not correct: the reference midpoint, the level shift, the MSB capacitors):
   e_P(T) = mean of W(64j - 1) - 1,   e_N(T) = mean of W(64j) - 1   (LSB).
   The mean takes each side as often shifted (codes below 512) as not (above), so the difference
   between the two states cancels.
4. Choose the T with the smallest max(|e_P(T)|, |e_N(T)|); of equal ones, the lowest T. Hold it
   on TRIM[3:0] in operation.

One code step moves each side's carry by 0.08 to 0.13 LSB, so the chosen code leaves at most
about 0.07 LSB on the worse side. The design's code at typical is 8 (trim/trim_code.sp).

## Not done

- The time above is from `make trim` on this machine; in the CI run of adcb467 the trim bench
  took 8.0 minutes (docs/benches.md).
- The production procedure above is written for the datasheet; it has not been run on a
  simulated ramp (the model, which would convert one, is not built). Its choice of transitions
  and its averaging follow the carry deck's figures above.
- The trim bench trims the nominal array at tt. Mismatch samples are trimmed by the model (not
  built), as production trims each die; the weights bench's rows hold each sample's needed code
  within the bank (trim_room_low, trim_room_high).
