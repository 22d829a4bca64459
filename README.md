# Elmtap

Elmtap is a 10-bit, 500 kS/s differential SAR ADC IP for telemetry taps on a processor die
(supply droop and thermal sense for the power manager), in IHP SG13G2 with sg13_lv devices at
1.2 V (1.08 to 1.32 V, 0 to 105 C). It uses half-scaled-reference monotonic switching
(level-shift-up variant): the MSB is found by level-shifting the lower side's whole array, the
other bits by lowering one capacitor of the higher side by Vref/2, so the comparator's common mode
moves by about alpha*Vref/4 across a conversion instead of Vref/2. A split 5+5 array of 50 fF
cap_cmim units with a bridge capacitor carries a 4-bit trim bank on each LSB node. Full scale is
+-alpha*Vref differential: about +-0.83 V with Vref = 0.9 V (alpha = 0.92 from the agree
bench's codes, schematic).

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

From the sign-off run of CI (`.ci/run` on a clean clone of commit cf504c0, 2026-12-25, verdict
SIGNOFF OPEN: every row not met is on signoff/pending); each figure says whether it comes from
the schematic or the model. Details and run times: docs/benches.md.

| row | limit | worst figure | from |
|---|---|---|---|
| SNDR, 237 kHz at -1 dBFS, after trim, worst corner | at least 56 dB | not measured: the model is not built | model |
| SNDR stretch | at least 58 dB | not measured | model |
| DNL after trim, 10 mismatch samples | within +-0.8 LSB | not measured: the model is not built | model |
| INL after trim, 10 mismatch samples | within +-1.0 LSB | not measured: the model is not built | model |
| Carry step error, trim code 8 held, every corner | at most 0.5 LSB | 0.24 LSB (ff_hot); 0.035 tt, 0.022 ss_cold | schematic (the row asks for the extracted array) |
| Comparator common-mode excursion in a conversion, every corner | at most 250 mV | 214.1 mV (ss_cold) | schematic |
| Comparator delay, 0.5 LSB, ss_cold, CM 0.72 V | at most 8 ns | 6.73 ns | schematic |
| Power, 1.2 V, 27 C, 500 kS/s | at most 20 uW | 10.15 uW (logic and its buffers 8.26) | schematic |
| Power stretch | at most 10 uW | 10.15 uW: missed | schematic |
| Model against transistors, 16 DC inputs | within +-1 LSB | not measured: the model is not built (transistor codes printed) | schematic / model |
| Sine 237 kHz, -3 dBFS, largest error from the fitted line, tt | at most 2 LSB | 1.30 LSB | schematic |
| DC inputs back to back, largest error from the endpoint line, every corner | at most 2 LSB | 0.70 LSB (ff_hot) | schematic |
| Logic bench, reset test; stock flow route, setup, hold | 0 failures, 0 unknowns, 0 violations, slack >= 0 | not measured: command benches and flow not built (pytest runs the logic bench meanwhile) | - |
| Project row: sampler terminal-pair voltage, every corner | at most 1.5 V | 1.399 V (ff_hot) | schematic |
| Project row: highest decision common mode, inputs at 0.475 V | at most 0.70 V | 0.689 V (ss_cold) | schematic |

## Set-up

    make build    # the main job: synthesise the SAR logic, write its SPICE and d_cosim views, draw the array
    make test     # the tests: build, pytest, then `signoff run` on each configuration in signoff/

`make tables` remakes the sizing tables (gm/ID, switch resistance, inverter delay) in
build/sizing/; `make layout` draws the array (build/layout/cdac.gds); `make crossings` runs each
block's shortest bench at the six crossings of the ranges (docs/crossings.md). .ci/run installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine: `make test` runs
`signoff run signoff/elmtap.toml`, which runs the benches in benches/ at the locked corners and
holds every figure to the specification's rows, and `signoff run signoff/cdac.toml`, which checks the
drawn array (DRC, LVS, extraction and its carry row). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. What is not met or not built yet stands in signoff/pending, with its
reason; CI prints that list.
