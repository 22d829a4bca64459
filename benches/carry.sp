Elmtap carry: the sub-array carries' code edges, found where the running converter's decisions flip
* The converter of benches/converter_harness.sp (elmtap_core on transistors, the extracted array
* through signoff, the logic in d_cosim, the committed trim code held, cold start), converting DC
* inputs back to back; benches/edges.ctl sets each input during the previous conversion's hold
* and searches a third of the bench's edges (e(T-1/T): the input at which the code turns from
* T-1 to T), chosen by the parameter part:
*   part 1   63/64, the carry decision D6 on the P side's LSB sub-array, and 62/63 below it
*   part 2   959/960, D6 on the N side's, and 960/961 above it
*   part 3   64/65 and 958/959, the D0 edges on the other side of each (each the other's mirror)
* each part's first edge its search's first, the second predicted from the first's readings or
* from its mirror, until each is bracketed to 0.045 LSB, or for at most ncap conversions. It
* writes edges.txt. The bench (benches/edge_bench.py carry) runs the three parts side by side and
* prints from their records (benches/carry_figures.py) each edge, its bracket and threshold
* shift, the widths of codes 63, 64, 959 and 960 in the converter's own step
* LSB_conv = (e(959/960) - e(63/64)) / 896, carry_error_lsb = max |width - 1| over the four,
* kick_lsb and edge_bracket_lsb.
* ncap: a run that ends undecided prints no figure (docs/benches.md has the counts runs took).
.include $ROOT/benches/converter_harness.sp
Vinp vinp_s 0 dc 0.45
Vinn vinn_s 0 dc 0.45
.save vinp vinn
.param part=1
* conversion n ends (its stop) at 2.5 + 2 (n - 1) us; largest step 5 ns, not the converter decks'
* 1 ns: the same codes and residues within 8 uV at tt (docs/benches.md)
.tran 5n 16.6u
.csparam ncap=8 vddv={vdd} cpart={part}
.control
if cpart = 1
  compose edges values 64 63
else
  if cpart = 2
    compose edges values 960 961
  else
    compose edges values 65 959
  end
end
.endc
.include $ROOT/benches/edges.ctl
.end
