Elmtap thresholds: D8's and D9's code edges, found where the running converter's decisions flip
* The converter of benches/converter_harness.sp (elmtap_core on transistors, the extracted array
* through signoff, the logic in d_cosim, the committed trim code held, cold start), converting DC
* inputs back to back; benches/edges.ctl sets each input during the previous conversion's hold
* and searches these edges (e(T-1/T): the input at which the code turns from T-1 to T):
*   255/256 and 767/768   D8 after each outcome of D9
*   254/255, 256/257, 766/767, 768/769   the D0 edges beside them
*   511/512               D9, as a reference
* until each is bracketed to 0.045 LSB, or for at most ncap conversions. It writes edges.txt;
* benches/thresholds_figures.py prints from it each edge, its bracket and threshold shift, the
* widths of codes 255, 256, 767 and 768 in the converter's own step LSB_conv = (e(767/768) -
* e(255/256)) / 512, d8_width_error_lsb = max |width - 1| over the four, kick_lsb and
* edge_bracket_lsb.
* ncap: a run that ends undecided prints no figure (docs/benches.md has the counts runs took).
.include $ROOT/benches/converter_harness.sp
Vinp vinp_s 0 dc 0.45
Vinn vinn_s 0 dc 0.45
.save vinp vinn
* conversion n ends (its stop) at 2.5 + 2 (n - 1) us; largest step 5 ns, not the converter decks'
* 1 ns: the same codes and residues within 8 uV at tt (docs/benches.md)
.tran 5n 68.6u
.csparam ncap=34 vddv={vdd}
.control
compose edges values 256 255 257 768 767 769 512
.endc
.include $ROOT/benches/edges.ctl
.end
