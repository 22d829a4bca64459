# Elmtap

Elmtap is a 10-bit, 500 kS/s differential SAR ADC IP for telemetry taps on a processor die
(supply droop and thermal sense for the power manager), in IHP SG13G2 with sg13_lv devices at
1.2 V (1.08 to 1.32 V, 0 to 105 C). It uses half-scaled-reference monotonic switching
(level-shift-up variant): the MSB is found by level-shifting the lower side's whole array, the
other bits by lowering one capacitor of the higher side by Vref/2, so the comparator's common mode
moves by about alpha*Vref/4 across a conversion instead of Vref/2. A split 5+5 array of 50 fF
cap_cmim units with a bridge capacitor carries a 4-bit trim bank on each LSB node. Full scale is
+-alpha*Vref differential: about +-0.814 V with Vref = 0.9 V (alpha = 0.904 from the convert
bench's codes at tt, extracted array).

```
                 vref, vrefh (= vref/2), through the 18 drivers
                              |
 vinp --[sampler]-- topp --[cdac P: b7..b5 | bridge | b4..b0, bt | trim]
                              |                                         \
                              |                                          [comparator]--> comp_p, comp_n
                              |                                         /      ^
 vinn --[sampler]-- topn --[cdac N: b7..b5 | bridge | b4..b0, bt | trim]       | comp_clk
                              ^                                                |
                              | shift_p/n, dn_p/n[7:0], trim[3:0]              |
                       +--------------------------------------------------------+
 clk, rst_n,  ------>  | sar_logic (16 cycles of 8 MHz a conversion)  | ---> data[9:0], valid
 trim_in[3:0]          +--------------------------------------------------------+
```

Blocks, one a file in spice/: `sampler` (bootstrapped NMOS T-switch, its middle node clamped to
Vref/2 in hold; LSB-node hold), `cdac` (both sides' arrays, bridges and trim shunt capacitors:
cap_cmim only, drawn by layout/cdac.py), `trim_switches` (one side's four shunt switches),
`driver` (three-level bottom-plate driver), `comparator` (PMOS-input double-tail with cascodes
against the kick, SR latch); tops `elmtap_core` (without the logic) and `elmtap`. The SAR logic is
rtl/sar_logic.sv on sg13g2_stdcell. Design notes: docs/ (one a block, the review table, failures,
bench figures and times, comparator attempts, layout, crossings).

## Results

From the CI run of 2026-12-27 on a clean clone of commit e109437 (`.ci/run`, started 03:12 UTC,
exit 0 after 98.5 minutes, 560 CPU minutes; docs/benches.md gives every figure and the times):
`signoff run signoff/cdac.toml` SIGNOFF PASS; `signoff run signoff/elmtap.toml` SIGNOFF PASS,
every row met and its three planted faults caught; what is not met stands in signoff/pending (the
CI time's aims among it). "Extracted array" means the capacitor array extracted from its layout
and every other block from its schematic with the kit's wire estimates. The datasheet is
docs/datasheet.md.

| row | limit | worst figure | from |
|---|---|---|---|
| SNDR, 237 kHz at -1 dBFS, after trim, worst corner | at least 56 dB | 57.84 dB (ff_hot) | model |
| SNDR stretch | at least 58 dB | 57.84 dB at ff_hot: missed (ss_cold 59.76, tt 59.50) | model |
| DNL after trim, 10 mismatch samples | within +-0.8 LSB | 0.316 LSB, each decision's threshold shift from the model's own comparator runs | model |
| INL after trim, 10 mismatch samples | within +-1.0 LSB | 0.398 LSB | model |
| Carry step error, trim code 8 held, every corner: widths of codes 63, 64, 959, 960 where the running converter's decisions flip | at most 0.5 LSB | 0.211 LSB (ff_hot); 0.009 tt, 0.125 ss_cold | extracted array |
| Comparator common-mode excursion in a conversion, every corner | at most 250 mV | 208.5 mV (ss_cold); 207.4 tt, 203.3 ff_hot | extracted array |
| Comparator delay, 0.5 LSB, ss_cold, CM 0.72 V | at most 8 ns | 7.68 ns | schematic |
| Power, 1.2 V, 27 C, 500 kS/s | at most 20 uW | 8.11 uW (logic and its buffers 4.71; 1 fF on every node for convergence, docs/benches.md) | extracted array |
| Power stretch | at most 10 uW | 8.11 uW | extracted array |
| Model against transistors, 16 DC inputs | within +-1 LSB | 1 LSB (1, 1, 1, 1 over the four parts) | extracted array / model |
| Sine 237 kHz, -3 dBFS, largest error from the fitted line, tt | at most 2 LSB | 0.83 LSB | extracted array |
| DC inputs (six, +-0.80 V included, two a run from a cold start), every conversion judged, every corner | at most 2 LSB | 0.61 LSB (tt); 0.47 ss_cold, 0.33 ff_hot | extracted array |
| Logic bench, reset test | 0 failures, 0 unknowns | 0, 0 (2069 conversions) | synthesised netlist |
| Stock flow: route, setup, hold (slow and fast, 5 % derate) | 0 violations, slack >= 0 | 0; 2.86 ns; 0.09 ns (fast) | placed and routed logic |
| Array alone: carry error at the committed code, every corner | at most 0.2 LSB | 0.129 LSB (ss_cold) | extracted array |
| Project: DNL / INL with vrefh at vref/2 +- 0.25 mV, 10 samples | 0.8 / 1.0 LSB | 0.386 / 0.398 LSB | model |
| Project: trim code found at tt against the committed one (closed loop at code 8, the array's 16-code session) | 0 | 0 (code 8) | extracted array |
| Project: a decision's threshold against its settled residue's zero, carry edges, every corner | at most 0.1 LSB | 0.0073 LSB (ff_hot) | extracted array |
| Project: the same at D8's edges and the D0 edges beside them, tt | at most 0.1 LSB | 0.0005 LSB | extracted array |
| Project: D8's code-width error, codes 255, 256, 767, 768, tt, no mismatch | at most 0.3 LSB | 0.109 LSB | extracted array |
| Project: every code edge bracketed | at most 0.05 LSB | 0.039 LSB (thresholds, tt); carry at most 0.037 | extracted array |
| Project: sampler terminal-pair voltage, every corner and ss at 1.32 V | at most 1.5 V | 1.434 V (ss, 1.32 V, 0 C) | schematic |
| Project: sampler hold droop, shift applied | at most 0.25 LSB | 0.083 LSB (ff_hot) | schematic |
| Project: highest decision common mode, where the latch splits | at most 0.70 V | 0.682 V (ff_hot, 0.6824) | extracted array |
| Project: top plates and LSB nodes beyond the rails | at most 50 mV | 6.1 mV (ss_cold) | extracted array |
| Project: comparator offset change 0.45 to 0.70 V, 10 samples, tt | at most 0.2 LSB | 0.186 LSB | schematic |
| Project: trim code each mismatch sample needs, 10 samples, tt | 2 to 13 | 7.29 to 10.09 | extracted array |
| Project: comparator first decision after a cold start, ss_cold | at most 8 ns | 7.23 ns | schematic |

Area of the drawn array: 74.40 um x 122.68 um = 9127 um^2 (docs/layout.md).

## Set-up

    make sine     # the main job: the whole converter on transistors at tt converts a 237 kHz sine;
                  # prints each sample's input and code and writes build/sine/sine.png (4 runs at once)
    make test     # the tests: build, pytest, then `signoff run` on each configuration in signoff/

`make build` alone synthesises the SAR logic, writes its SPICE and d_cosim views and draws the
array (both targets above run it first).

`make tables` remakes the sizing tables (gm/ID, switch resistance, inverter delay) in
build/sizing/; `make layout` draws the array (build/layout/cdac.gds); `make crossings` runs each
block's shortest bench at the six crossings of the ranges, then the code-edge benches at two of
them (docs/crossings.md); `make thresholds-corners` runs the thresholds bench at ss_cold and
ff_hot, where CI does not; `make trim` finds the bridge trim code at tt (inside the carry bench)
and writes trim/trim_code.sp (docs/trim.md); `make plots` draws the datasheet's plots from the
last `signoff run signoff/elmtap.toml`. .ci/run installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine: `make test` runs
`signoff run signoff/elmtap.toml`, which runs the benches in benches/ at the locked corners and
holds every figure to the specification's rows, and `signoff run signoff/cdac.toml`, which checks the
drawn array (DRC, LVS, extraction and its carry row). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. What is not met or not built yet stands in signoff/pending, with its
reason; CI prints that list.
