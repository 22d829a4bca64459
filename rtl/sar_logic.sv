// Elmtap SAR logic: synchronous control of the half-scaled-reference monotonic conversion
// (level-shift-up variant), on sg13g2_stdcell.
//
// One conversion is 16 cycles of clk (8 MHz). cyc counts them on the rising edge; every output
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
// the pair's plates may move. Power: a storage element is clocked only on the edges at which it
// may change. The cycle count is in Gray code, each bit clocked only when it toggles; the control
// flops, the plate flags and the trim register take falling edges of gated clocks whose enables
// are decodes of the count (steady while clk is low, since the count moves on rising edges, so no
// enable latch is needed); the reset synchroniser is clocked only while the logic is held; the
// decision and output latches open in one high half each. Every clock gate whose enable is a
// decode of the count, or rst_q, is an instantiated kit cell fed by clk and that one net, so that
// synthesis cannot fold a decode into a clock.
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
    // The two synchroniser flops see clk's falling edges only while rst_q is low: rst_ck =
    // ~clk | rst_q. rst_q rises just after a falling edge, while ~clk is high, so the gate's output
    // stays high and makes no edge; rst_n's assertion clears rst_q at once, and the next falling
    // edge clocks the pair again.
    logic rst_meta, rst_q, rst_ck;
    sg13g2_nand2b_1 u_rst_ck (.A_N(rst_q), .B(clk), .Y(rst_ck));     // !(!rst_q & clk)
    always_ff @(posedge rst_ck or negedge rst_n)
        if (!rst_n) {rst_q, rst_meta} <= 2'b00;
        else        {rst_q, rst_meta} <= {rst_meta, 1'b1};

    // ---- sequencer (rising edge) ------------------------------------------------------------
    // cyc holds the cycle number in Gray code, so that one bit moves a cycle and the decodes below
    // switch less than a binary count's. Each bit sees only the rising edges at which it toggles:
    // its clock is clk | ~up[k], up[k] being its toggle condition for counting up (bit 0 when the
    // parity is even; otherwise the bit above the lowest 1, or bit 3 at 1000, the wrap). up[k]
    // moves just after a rising edge, while clk is high, so the gate's output stays high and
    // makes no edge.
    // Reset value gray(14): the first rising edge after release starts cycle 15.
    function automatic logic [3:0] gray(input logic [3:0] n);
        return n ^ (n >> 1);
    endfunction
    logic [3:0] cyc, up, cyc_ck;
    logic       odd;
    assign odd   = ^cyc;
    assign up[0] = ~odd;
    assign up[1] = odd & cyc[0];
    assign up[2] = odd & ~cyc[0] & cyc[1];
    assign up[3] = odd & ~cyc[0] & ~cyc[1];
    generate
        for (genvar k = 0; k < 4; k++) begin : g_cyc
            sg13g2_nand2b_1 u_ck (.A_N(clk), .B(up[k]), .Y(cyc_ck[k]));   // clk | ~up[k]
            always_ff @(posedge cyc_ck[k] or negedge rst_q)
                if (!rst_q) cyc[k] <= gray(4'd14) >> k;
                else        cyc[k] <= ~cyc[k];
        end
    endgenerate

    // The decision is comp_p; the comparator's SR latch holds it through the low half-cycle.
    logic decision;
    assign decision = comp_p;

    // ---- control outputs (falling edges of cycles 3, 13, 14 and 15, where they change) ---------
    // ctl_en is a decode of the count, steady while clk is low; ctl_ck = ~clk & ctl_en.
    logic comp_en, load_en, ctl_en, ctl_ck;
    assign ctl_en = (cyc == gray(4'd3)) || (cyc == gray(4'd13)) || (cyc == gray(4'd14)) ||
                    (cyc == gray(4'd15));
    sg13g2_nor2b_1 u_ctl_ck (.A(clk), .B_N(ctl_en), .Y(ctl_ck));     // !clk & ctl_en
    always_ff @(posedge ctl_ck or negedge rst_q)
        if (!rst_q) begin
            sample  <= 1'b0;
            comp_en <= 1'b0;
            load_en <= 1'b0;
            valid   <= 1'b0;
        end else begin
            // clocked only at the falling edges of cycles 3, 13, 14 and 15
            sample  <= (cyc == gray(4'd15));   // high in cycles 0..3
            comp_en <= (cyc == gray(4'd3));    // clock high in cycles 4..13
            load_en <= (cyc == gray(4'd13));   // latches open in cycle 14
            valid   <= (cyc == gray(4'd14));   // high from mid-14 to mid-15
        end
    assign sample_b = ~sample;
    // comp_en changes only while clk is low, so the AND cannot glitch.
    assign comp_clk = clk & comp_en;

    // ---- switch enables (falling edge, gated) -------------------------------------------------
    // taken[j] (j = 0..8) rises on the falling edge that ends decision cycle 4 + j and falls on
    // that of cycle 14 (the return to Vref/2). j = 0 enables the level shift after D9; j = 1..8
    // enable b[8 - j] after D(9 - j). Each flop is clocked only on its two edges: its enable is a
    // decode of the count, steady while clk is low, gated with ~clk by one kit cell.
    logic clear;
    assign clear = (cyc == gray(4'd14));

    logic [8:0] taken;
    genvar j;
    generate
        for (j = 0; j < 9; j++) begin : g_taken
            logic en;          // a decode of the count, steady while clk is low
            logic gck;         // the gated falling edge, as a rising one
            assign en = (cyc == gray(4'(4 + j))) || clear;
            sg13g2_nor2b_1 u_gck (.A(clk), .B_N(en), .Y(gck));        // !clk & en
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

    // ---- trim: registered once a conversion, at the falling edge of cycle 1 (tracking, while the
    // LSB node is held), so a change mid-conversion waits for the next track --------------------
    logic trim_en, trim_gck;
    assign trim_en = (cyc == gray(4'd1));
    sg13g2_nor2b_1 u_trim_ck (.A(clk), .B_N(trim_en), .Y(trim_gck)); // !clk & trim_en
    always_ff @(posedge trim_gck or negedge rst_q)
        if (!rst_q) trim <= 4'd8;   // the design's nominal code until the first track
        else        trim <= trim_in;
    assign trim_b = ~trim;

endmodule
