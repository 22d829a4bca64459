# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges:
`make crossings` (benches/crossings.toml adds the two corners whose passives cross the process;
the other four are the locked corners at the other supply or temperature), then the code-edge
benches (carry, thresholds) at ss, 1.32 V, 0 C and ff, 1.08 V, 105 C (`make crossings-edges`).

Run on this machine on 2026-12-27 from 04:51 UTC, commit bc9db7b (the comparator of 7a048ac, with
its delayed start of stage 1; the extracted cdac, the other blocks from their schematics), logs
and tables in build/crossings/ (not committed). Mismatch samples were left out (`--samples 0`).
Figures as the runs printed them; "met" and "missed" are against the rows of
signoff/elmtap.toml.

| crossing | process, supply, temperature, passives | comparator delay_ns (row 8) | sampler_stress max_pair_v (1.5) | sampler_droop droop_lsb (0.25) |
|---|---|---|---|---|
| ss_hot_low | ss, 1.08 V, 105 C, wcs | 6.11 | 1.307 (1.381 at 1.32 V) | 0.0033 |
| ff_hot_low | ff, 1.08 V, 105 C, bcs | 3.71 | 1.222 | 0.081 |
| ss_cold_high | ss, 1.32 V, 0 C, wcs | 3.02 | 1.434 | 0.0032 |
| ff_cold_high | ff, 1.32 V, 0 C, bcs | 2.13 | 1.390 | 0.0045 |
| ss_bcs | ss, 1.08 V, 0 C, bcs | 7.84 | 1.350 (1.417 at 1.32 V) | 0.0039 |
| ff_wcs | ff, 1.32 V, 105 C, wcs | 2.47 | 1.384 | 0.067 |

Every row is met at every crossing. The comparator's delay at ss with the fast passives, 7.84 ns,
is 0.16 ns from its row: the comparator's narrowest margin (7.68 ns at ss_cold, the row's own
corner). Its delayed start of stage 1 costs 0.15 to 1.4 ns at the crossings against the
comparator before it (commit fa6d44c, 2026-12-25: 4.75, 2.63, 2.07, 1.39, 7.69 and 1.46 ns in
the order above); the sampler's figures are those of that run to the third digit.

The code-edge benches at two crossings (`make crossings-edges`, the same run, carry and thresholds
of one crossing side by side and the thresholds bench at ss_cold and ff_hot beside them: nine
ngspice runs on the cores), closed loop where the running converter's decisions flip, trim code 8
held:

| crossing | carry: widths of 63, 64, 959, 960 (LSB) | carry_error_lsb (0.5; target 0.2) | carry kick_lsb (0.1) | thresholds: widths of 255, 256, 767, 768 (LSB) | d8_width_error_lsb (0.3) | kick_lsb (0.1) | widest bracket (0.05) | wall minutes |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high (ss, 1.32 V, 0 C) | 0.878, 0.895, 0.880, 0.890 | 0.122 | 0.0006 | 1.016, 1.026, 0.985, 1.061 | 0.061 | 0.037 (254/255 -0.034, 768/769 +0.037) | 0.037 | 24.3, 24.2 |
| ff_hot_low (ff, 1.08 V, 105 C) | 1.104, 1.224, 1.193, 1.135 | 0.224 (over the target) | 0.014 (959/960) | 1.108, 1.285, 1.236, 1.156 | 0.285 | 0.0019 | 0.044 | 21.2, 22.0 |

Every row of the two benches is met at both crossings. `signoff sim` exited 1 for each because
the project's row trim_code_change, which the carry bench prints only at tt (the trim procedure
runs there), has no value at a crossing; that is its only unmeasured row. At ff, 1.08 V, 105 C
every carry and D8 code is wide, as at ff_hot, and more so: the carry error is 0.024 LSB over the
0.2 LSB design target (signoff/pending: carry_target_ff_hot), and code 256 is 0.285 LSB wide of
a step, 0.015 LSB within the architecture's 0.3. At ss, 1.32 V, 0 C the carry codes are narrow,
as at ss_cold, and the D0 edges beside D8's after each outcome of D9 (254/255, 768/769) flip
0.034 and 0.037 LSB from their settled residues' zeros, the largest such shift met anywhere;
every other threshold lies within 0.014 LSB of its zero.
