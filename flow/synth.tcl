# Synthesis of the SAR logic on sg13g2_stdcell at the typical Liberty (1.20 V, 25 C).
# Run by `make synth` from the project root (yosys -c flow/synth.tcl); writes
# build/logic/sar_logic.v (gate-level Verilog, for d_cosim in Icarus and for the SPICE netlist
# that flow/netlist_spice.py writes for the power bench) and build/logic/stat.txt. The logic and
# flow benches run it with LOGIC_OUT set to a folder of their run, from the rtl/ of the tree
# they run in (a planted fault's copy included).
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file exists $lib]} { error "typical Liberty not found: $lib" }
if {[info exists ::env(LOGIC_OUT)] && $::env(LOGIC_OUT) ne ""} {
    set out $::env(LOGIC_OUT)
} else {
    set out build/logic
}
file mkdir $out
read_liberty -lib $lib
read_slang rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten
# The flow's platform marks sg13g2_lgcp_1, sg13g2_slgcp_1, sg13g2_sighold and sg13g2_dfrbp_2
# dont_use; the design's clock gates are its own latches and gates.
dfflibmap -liberty $lib -dont_use sg13g2_dfrbp_2
abc -liberty $lib -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
# Internal multi-bit nets (Yosys leaves some one-bit vectors, such as wire [0:0] _013_) as single
# nets named NAME_BIT: the stock flow names its clock buffers after a net, and a bracket in such a
# name leaves that net without parasitics when its SPEF is read back.
splitnets -format _
tee -o $out/stat.txt stat -liberty $lib
check -assert
write_verilog -noattr -noexpr $out/sar_logic.v
# write_spice orders each cell's pins as the Liberty lists them and leaves out the supply pins;
# the kit's SPICE cells take other orders, with VDD and VSS last. The SPICE netlist for the power
# bench is therefore written by flow/netlist_spice.py from the gate-level Verilog (make synth).
