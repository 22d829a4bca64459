# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges:
`make crossings` (benches/crossings.toml adds the two corners whose passives cross the process;
the other four are the locked corners at the other supply or temperature), then the code-edge
benches (carry, thresholds) at ss, 1.32 V, 0 C and ff, 1.08 V, 105 C (`make crossings-edges`).

The table below is from the comparator before its delayed start of stage 1 (commit fa6d44c), whose
kick and carry benches read the top plates at the latch split; the kick bench is gone since. Not
run again on the present comparator (1.0 ns slower at ss_cold), nor the code-edge benches at the
two crossings: signoff/pending, crossings_carry_kick. Run on this machine on 2026-12-25 at
08:19 UTC, commit fa6d44c (the extracted cdac; the other blocks from their schematics), logs in
build/crossings/ (not committed). Mismatch samples were left
out (`--samples 0`). Figures as the runs printed them; "met" and "missed" are against the rows of
signoff/elmtap.toml.

| crossing | process, supply, temperature, passives | comparator delay_ns (row 8) | sampler_stress max_pair_v (1.5) | sampler_droop droop_lsb (0.25) | carry carry_error_lsb (0.5; target 0.2) | kick kick_lsb (0.1) | kick dcm_max_v (0.72) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 1.08 V, 105 C, wcs | 4.75 | 1.307 | 0.0033 | 0.135 | 0.150 missed | 0.701 |
| ff_hot_low | ff, 1.08 V, 105 C, bcs | 2.63 | 1.222 | 0.081 | 0.191 | 0.303 missed | 0.702 |
| ss_cold_high | ss, 1.32 V, 0 C, wcs | 2.07 | 1.434 | 0.0032 | 0.307 (over the target) | 0.629 missed | 0.706 |
| ff_cold_high | ff, 1.32 V, 0 C, bcs | 1.39 | 1.390 | 0.0045 | 0.269 (over the target) | 0.168 missed | 0.707 |
| ss_bcs | ss, 1.08 V, 0 C, bcs | 7.69 | 1.350 (1.417 at 1.32 V) | 0.0039 | 0.225 (over the target) | 0.082 | 0.702 |
| ff_wcs | ff, 1.32 V, 105 C, wcs | 1.46 | 1.384 | 0.067 | 0.137 | 0.520 missed | 0.706 |

What failed there, and its state:
- **kick** (the latch-split reading) missed at five of the six crossings, as it did at tt and
  ff_hot on that comparator; the threshold shifts it stood for are mended at their cause since
  (docs/comparator.md) and not measured at the crossings yet.
- **carry** stays within its 0.5 LSB row everywhere but over the 0.2 LSB design target at three
  crossings (signoff/pending: carry_target_ff_hot).
- **comparator delay** at ss with the fast passives, 7.69 ns, is 0.31 ns from its row: the narrowest
  margin of the comparator, beside 7.72 ns at ss_cold.
- Everything else holds with margin. No crossing is kept as a row of its own beyond the one that
  already stands (sampler_stress_ss_hv, ss at 1.32 V).
