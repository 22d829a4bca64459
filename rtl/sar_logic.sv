// Elmtap SAR logic: synchronous control of the half-scaled-reference monotonic conversion
// (level-shift-up variant), on sg13g2_stdcell.
//
// One conversion is 16 cycles of clk (8 MHz). cnt counts them on the rising edge; every output
// that reaches the analog changes on a falling edge, from registers, so that no output glitches
// and the array settles during the low half-cycle.
//
//   cycle  0..3   track: sample high from the falling edge of cycle 15 to that of cycle 3
//   cycle  4      D9: the comparator clock is high; its result is taken on the falling edge,
//                 and the side found LOWER gets its whole array shifted to Vref (shift_x = 1)
//   cycle  5..12  D8..D1: after D(k+1), b[k] on the side found HIGHER is lowered (dn_x[k] = 1)
//   cycle 13      D0: taken, moves nothing
//   cycle 14      the code is loaded into the output latches (transparent while clk is high);
//                 valid rises on its falling edge, where the array returns to Vref/2
//   cycle 15      valid high until its falling edge, where the next track begins
//
// Reset (rst_n low) is a hold state: sample low, every flag low (every bottom plate at Vref/2),
// the comparator clock low (reset), valid low, data zero. It is applied at once and released
// through a two-flop synchroniser on the falling edge, whatever the phase of rst_n's release: the
// next rising edge starts cycle 15, the first track begins at its falling edge, and valid first
// rises after one whole conversion.
//
// Each decision is stored once, in a latch open only in its own cycle; a flop a pair says when
// the pair's plates may move. Power: those flops are clocked only on the two falling edges at
// which they change (the decision and the return), through latch-and-gate clock gates
// (sg13g2_lgcp_1 is dont_use in the flow's platform); the trim register is clocked once a
// conversion, and the output code is held in latches loaded once a conversion.
`timescale 1ns/1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,      // comparator: 1 when the P top plate is higher
    input  logic       comp_n,      // its complement: a port for the analog's symmetry, not read
    input  logic [3:0] trim_in,     // bridge trim code from pins
    output logic       sample,      // 1: track
    output logic       sample_b,
    output logic       comp_clk,    // comparator evaluates while high
    output logic       shift_p,     // whole P array at Vref
    output logic       shift_n,
    output logic [7:0] dn_p,        // b[k] of P lowered by Vref/2
    output logic [7:0] dn_n,
    output logic [3:0] trim,        // registered trim code, changes only while tracking
    output logic [3:0] trim_b,
    output logic [9:0] data,        // offset binary, D9..D0
    output logic       valid
);

    // ---- reset: asserted at once, released on a falling edge ------------------------------------
    logic rst_meta, rst_q;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {rst_q, rst_meta} <= 2'b00;
        else        {rst_q, rst_meta} <= {rst_meta, 1'b1};

    // ---- sequencer (rising edge) ------------------------------------------------------------
    logic [3:0] cnt;
    always_ff @(posedge clk or negedge rst_q)
        if (!rst_q) cnt <= 4'd14;   // the first rising edge after release starts cycle 15
        else        cnt <= cnt + 4'd1;

    // The decision is comp_p; the comparator's SR latch holds it through the low half-cycle.
    logic decision;
    assign decision = comp_p;

    // ---- control outputs (falling edge, every cycle) ------------------------------------------
    logic comp_en, load_en;
    always_ff @(negedge clk or negedge rst_q)
        if (!rst_q) begin
            sample  <= 1'b0;
            comp_en <= 1'b0;
            load_en <= 1'b0;
            valid   <= 1'b0;
        end else begin
            sample  <= (cnt == 4'd15) || (cnt <= 4'd2);      // high in cycles 0..3
            comp_en <= (cnt >= 4'd3) && (cnt <= 4'd12);      // clock high in cycles 4..13
            load_en <= (cnt == 4'd13);                        // latches open in cycle 14
            valid   <= (cnt == 4'd14);                        // high from mid-14 to mid-15
        end
    assign sample_b = ~sample;
    // comp_en changes only while clk is low, so the AND cannot glitch.
    assign comp_clk = clk & comp_en;

    // ---- switch enables (falling edge, gated) -------------------------------------------------
    // taken[j] (j = 0..8) rises on the falling edge that ends decision cycle 4 + j and falls on
    // that of cycle 14 (the return to Vref/2). j = 0 enables the level shift after D9; j = 1..8
    // enable b[8 - j] after D(9 - j). Each flop is clocked only on its two edges, through a
    // latch-and-gate clock gate (sg13g2_lgcp_1 is dont_use in the flow's platform).
    logic clear;
    assign clear = (cnt == 4'd14);

    logic [8:0] taken;
    genvar j;
    generate
        for (j = 0; j < 9; j++) begin : g_taken
            logic en_q;        // held while clk is low, so the gated clock cannot glitch
            logic gck;         // the gated falling edge, as a rising one
            always_latch if (clk) en_q = (cnt == 4'(4 + j)) || clear;
            assign gck = ~clk & en_q;
            always_ff @(posedge gck or negedge rst_q)
                if (!rst_q) taken[j] <= 1'b0;
                else        taken[j] <= ~clear;
        end
    endgenerate

    // ---- decisions: one latch a decision (R20) ---------------------------------------------
    // dec[j] holds decision D(9 - j). It is transparent only in the high half of its own decision
    // cycle 4 + j, following the comparator's SR latch, and closes on that cycle's falling edge;
    // it then holds until the same cycle of the next conversion. Every output that depends on a
    // decision is taken from this one storage element, so a comparator that is still deciding at
    // the falling edge cannot set both plates of a pair, or neither: the latch resolves to one
    // value and the pair follows it and its complement.
    // Which high half is cycle 4 + j: the enables change only on falling edges, so each select
    // below is steady through every high half and its AND with clk cannot glitch.
    //   cycle 4:       comp_en, and taken[0] not yet set
    //   cycle 4 + j:   taken[j - 1] set, taken[j] not yet (j = 1..8)
    //   cycle 13:      comp_en, and taken[8] set
    logic [9:0] sel, dec;
    assign sel[0] = comp_en & ~taken[0];
    generate
        for (j = 1; j < 9; j++) begin : g_sel
            assign sel[j] = taken[j - 1] & ~taken[j];
        end
    endgenerate
    assign sel[9] = comp_en & taken[8];
    generate
        for (j = 0; j < 10; j++) begin : g_dec
            logic open_d;
            assign open_d = clk & sel[j];
            always_latch
                if (!rst_q)      dec[j] = 1'b0;
                else if (open_d) dec[j] = decision;
        end
    endgenerate

    // dec[j] is steady when taken[j] rises or falls (it closed on the same edge, or holds), so the
    // AND gates below cannot glitch.
    // the level shift: the side found LOWER in D9 (dec[0] = 1: P higher, so N shifts)
    assign shift_p = taken[0] & ~dec[0];
    assign shift_n = taken[0] &  dec[0];
    // b[k] (k = 8 - j) lowered on the side found HIGHER in D(k + 1) = dec[j]
    generate
        for (j = 1; j < 9; j++) begin : g_pair
            assign dn_p[8 - j] = taken[j] &  dec[j];
            assign dn_n[8 - j] = taken[j] & ~dec[j];
        end
    endgenerate

    // ---- output code: latches open once a conversion, in the high half of cycle 14 ------------
    // The decisions hold from their own cycle to the next conversion's, so the code is steady
    // around the latches' close, whatever the flags do on that edge.
    logic       load;
    logic [9:0] code;          // D9..D0, offset binary
    assign load = clk & load_en;
    generate
        for (j = 0; j < 10; j++) begin : g_code
            assign code[9 - j] = dec[j];
        end
    endgenerate
    always_latch
        if (!rst_q)    data = 10'd0;
        else if (load) data = code;

    // ---- trim: registered once a conversion, at the rising edge that starts cycle 1 (tracking,
    // while the LSB node is held), so a change mid-conversion waits for the next track ---------
    logic trim_gate_q, trim_gck;
    always_latch if (!clk) trim_gate_q = (cnt == 4'd0);
    assign trim_gck = clk & trim_gate_q;
    always_ff @(posedge trim_gck or negedge rst_q)
        if (!rst_q) trim <= 4'd8;   // the design's nominal code until the first track
        else        trim <= trim_in;
    assign trim_b = ~trim;

endmodule
