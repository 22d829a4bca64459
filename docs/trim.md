# Trim: the bridge code

The split array's bridge is trimmed by a bank of four binary shunts on each LSB node (1/8, 1/4,
1/2, 1 Cu; docs/cdac.md). Both sides take one code, TRIM[3:0], registered by the logic and changed
only while tracking. The code is found at typical (1.2 V, 27 C) and held at every corner; it is
committed in trim/trim_code.sp, which every bench includes.

**What is measured.** Each side's carry error, the error of the step where the LSB sub-array hands
over to b5:

    e = 32 (w(b5) - w(b4..b0)) / w(b5) - 1   LSB

In this switching scheme it lands on the codes 64j - 1 / 64j (model/README.md): code 64j - 1 is
decided with the P side's LSB sub-array moved, code 64j with the N side's. On the converter each
side's error is read from the widths of the carry codes where the running converter's decisions
flip (the carry bench, docs/benches.md):

    e_P = (w(63) + w(959)) / 2 - 1,   e_N = (w(64) + w(960)) / 2 - 1   (LSB)

each side's mean over one conversion with its LSB sub-array shifted and one without.
**The pick:** the code with the smallest largest error of the two sides, max(|e_P|, |e_N|); of
equal ones, the lowest code.

## In CI: inside the carry bench at tt (R26, R39)

`signoff/elmtap.toml`, bench `carry` (command `python3 benches/edge_bench.py carry`; cells
sampler, cdac, trim_switches, driver, comparator), row `trim_code_change`: code_change = 0 at tt.
At tt the bench runs, side by side, one ngspice each:

1. **The closed loop** at the committed code: the carry deck's three parts (benches/carry.sp: the
   whole converter on transistors with the extracted array, the logic in d_cosim), the edges
   62/63 to 64/65 and 958/959 to 960/961 where the decisions flip, bracketed to 0.05 LSB. From
   them the widths of codes 63, 64, 959 and 960, and e_P and e_N at the committed code.
2. **The weights session** (benches/trim_weights.sp after the corner's $SIGNOFF_HEADER and the
   cells' $SIGNOFF_NETLIST, so the array is the extracted layout): the weights bench's circuit
   (benches/weights.sp: the array, its two banks of trim switches on the kit's devices, the LSB
   nodes held at vref/2 until 4 ns), one 67 ns transient a code, the 16 codes in one ngspice
   session by alterparam and reset: each side's array error at each code.
3. **Each code's errors**: the closed loop's at the committed code, each side moved by the
   session's change from the committed code to that code (the trim moves only the array's
   weights); **the pick** as above (benches/edge_bench.py, closed_loop_pick).

It prints the carry bench's figures, each code's errors (both ways), `chosen_code`,
`committed_code`, `code_change` (chosen minus committed), `chosen_largest_error_lsb` and
`weights_only_code` (the session's own pick, for comparison), and exits non-zero with no figure if
a simulation fails or an output line is missing or garbled. It writes only into its run folder
($SIGNOFF_DIR) and reads no other bench's results.

Why tt only: production trims each die at 1.2 V and 27 C; the code is then fixed, and the other
corners' rows (carry, cdac_carry) judge the committed code there.

## Make targets

| target | does |
|---|---|
| `make trim` | `signoff sim signoff/elmtap.toml carry --corner tt --out build/trim/run`, then `trim/gen_trim_code.py` writes trim/trim_code.sp from the bench's output (log: build/trim/run/spec/carry/tt/command.log). signoff sim exits 1 when the code moves (the row misses); the generator writes only from a complete log whose pick it repeats. |
| `make trim-sweep` | the weights bench without mismatch at codes 0, 15 and the committed code (build/trim/weights/) |

trim/trim_code.sp is generated: its first lines name `make trim` and trim/gen_trim_code.py and
hold the figures of the run that wrote it. Do not edit it by hand.

## Figures

**The run that now writes trim/trim_code.sp:** the carry bench at tt (`signoff sim
signoff/elmtap.toml carry --corner tt`, the decks of b60f29d, 2026-12-26, then
trim/gen_trim_code.py), the extracted array, every other block its schematic, transistors. The
closed loop at code 8: widths of codes 63, 64, 959, 960 = 0.989, 1.008, 0.994, 1.004 LSB,
carry_error_lsb 0.011; e_P -0.0085, e_N +0.0063 LSB. Each code's errors (the closed loop's at
code 8 moved by the weights session's change; the session's own in brackets):

| code | P | N | | code | P | N |
|---|---|---|---|---|---|---|
| 0 | -0.839 (-0.844) | -0.824 (-0.845) | | 8 | -0.009 (-0.014) | +0.006 (-0.015) |
| 1 | -0.748 (-0.754) | -0.733 (-0.755) | | 9 | +0.078 (+0.072) | +0.092 (+0.071) |
| 2 | -0.637 (-0.643) | -0.622 (-0.644) | | 10 | +0.183 (+0.177) | +0.198 (+0.176) |
| 3 | -0.553 (-0.558) | -0.538 (-0.559) | | 11 | +0.263 (+0.258) | +0.278 (+0.256) |
| 4 | -0.421 (-0.426) | -0.406 (-0.427) | | 12 | +0.379 (+0.373) | +0.393 (+0.372) |
| 5 | -0.327 (-0.333) | -0.312 (-0.334) | | 13 | +0.468 (+0.462) | +0.482 (+0.461) |
| 6 | -0.224 (-0.230) | -0.210 (-0.231) | | 14 | +0.565 (+0.560) | +0.580 (+0.559) |
| 7 | -0.137 (-0.142) | -0.122 (-0.144) | | 15 | +0.649 (+0.643) | +0.663 (+0.642) |

Chosen code 8 (largest error 0.0085 LSB), the committed code: code_change 0; the session alone
picks 8 too. Steps between neighbouring codes 0.080 to 0.132 LSB. The closed loop and the
session agree at code 8 within 0.022 LSB (N) and 0.005 (P). On the first comparator (before its
stage 1 started late) the closed loop read widths 0.81 to 1.22 LSB at code 8 (carry_error 0.222,
docs/failures.md): the threshold shifts, not the array.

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

- The production procedure above is written for the datasheet; it has not been run on a
  simulated ramp (the model, which would convert one, is not built). Its choice of transitions
  and its averaging follow the carry bench's figures.
- The closed loop is read at the committed code only; the other codes' errors are that reading
  moved by the array's change. A 16-code sweep of the closed loop was not run on the present
  comparator (16 runs of about 19 core minutes each).
- The bench trims the nominal array at tt. Mismatch samples are trimmed by the model, as
  production trims each die; the weights bench's rows hold each sample's needed code within the
  bank (trim_room_low, trim_room_high).
