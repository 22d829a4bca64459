# Elmtap model

The Python model of the converter's errors and noise (numpy; equations in the docstrings of
converter.py). Files: converter.py (the equations, figures and the trim search), extract.py (the
block simulations that give every parameter), spice.py (one ngspice session a deck), bench.py
(the `model` command bench), agree.py (the model's codes for the agree bench). Notes, sources
and figures: docs/model.md. This file holds the rules it follows.

It takes every parameter from block simulations that the same sign-off run makes at the run's
corner: capacitor weights and the LSB node's parasitics from the array's netlist; each side's
attenuation alpha and its change with the top-plate voltage from the whole top node (sampler,
comparator in its track state, array, drivers); kT/C from that capacitance and the temperature;
comparator noise from .noise (an estimate, labelled so); hold droop against top-plate voltage and
time; the comparator's offset at each decision's common mode; and each decision's threshold shift
in the plate states a conversion meets. It converts a 4096-point
coherent sine for SNDR and a dense ramp for DNL and INL; in a mismatch sample it trims that sample
first, as production would.

## Rules

- **A decision is judged where the converter makes it.** The code-dependent offset is the shift
  of a decision's threshold: the input at which the clocked comparator's decision flips with the
  plates in that decision's state, found by a search on the released tops' difference, each
  trial a decision (extract.thresholds). A reading of node voltages (the tops' difference
  averaged over the integration, or at the latch's split) is a probe: it missed the 0.6 LSB by
  which D8's threshold moves at tt. The comparator starts each trial as the converter leaves it
  125 ns after a decision (its floating tail node held where a whole cycle left it): from the
  operating point the shift was 28 % larger.

- **Code-dependent offset at a corner.** A threshold step on an input device acts as a voltage in
  series with its gate and gives the same offset at 0.45 V and 0.70 V; it shows no code
  dependence. At each corner, step the threshold and the current factor of every matched pair of
  the comparator, latch included, by one sigma; take each pair's change of input offset between
  the decisions' common modes (D8's, the highest, against the others'); combine them
  root-sum-square and apply 3 sigma. In a mismatch sample, use that sample's own offsets at each
  decision's common mode.
- **vrefh against vref/2.** Capacitors on the shifted side move by vref - vrefh, those on the other
  side by vrefh. With vrefh = (vref/2)(1 + e), codes 767/768 and 255/256 take widths of
  1 +- 255e LSB, which trim cannot correct (e = 0.22 % gives +-0.57 LSB). The permitted error of
  vrefh from vref/2 is stated at the top-level ports and in the datasheet, takes its share of the
  DNL budget, and the model runs DNL and INL at both limits of it.
- **Where the bridge error lands.** In this switching scheme the bridge's error shows at the codes
  64j - 1 / 64j (decision D6 is the first taken after b5 can move); at the odd multiples of 32 it
  is 1/31 as large (found with the cdac's weight bench, schematic). The model and the trim
  procedure use the 64j transitions.
