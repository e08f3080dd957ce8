// ------------------------------------------------------------------
// sequencer.sv   wake-up sequencer and offset trim search
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    input  logic cmp_i,
    input  logic cmp_q,
    output logic bias_en,
    output logic hold,
    output logic lo_en,
    output logic dac_en,
    output logic cmp_clk,
    output logic ti5,
    output logic ti4,
    output logic ti3,
    output logic ti2,
    output logic ti1,
    output logic ti0,
    output logic tq5,
    output logic tq4,
    output logic tq3,
    output logic tq2,
    output logic tq1,
    output logic tq0,
    output logic ready
);

    // ------------------------------------------------------------------
    // Step boundaries
    // ------------------------------------------------------------------
    // count holds N - 2 after rising edge N since pd fell. The output flops
    // are loaded from count_next, the value that count takes on that edge.
    localparam logic [5:0] TRIM_START  = 6'd16;
    localparam logic [5:0] FIRST_CLOCK = 6'd17;
    localparam logic [5:0] DAC_ON      = 6'd28;
    localparam logic [5:0] LAST_CLOCK  = 6'd27;
    localparam logic [5:0] LO_ON       = 6'd31;
    localparam logic [5:0] LAST_COUNT  = 6'd33;

    logic       armed;
    logic       wake_n;
    logic       sync_first;
    logic       run;
    logic [5:0] count;
    logic [5:0] count_next;
    logic       settled;
    logic       sign_step;
    logic [4:0] decide;
    logic [4:0] trial;
    logic       clear;
    logic [5:0] trim_i;
    logic [5:0] trim_q;

    // ------------------------------------------------------------------
    // Power-on arming and reset synchroniser
    // ------------------------------------------------------------------
    // armed is cleared by the power-on reset and set by the next falling
    // edge of pd, so a supply ramp with pd held low never starts a trim.
    always_ff @(negedge pd or negedge por_n)
        if (!por_n) armed <= 1'b0;
        else        armed <= 1'b1;

    // wake_n resets the synchroniser straight from gates. Only one of its
    // inputs moves at a time, so it cannot pulse.
    assign wake_n = por_n & armed & ~pd;

    always_ff @(posedge clk or negedge wake_n)
        if (!wake_n) {run, sync_first} <= 2'b00;
        else         {run, sync_first} <= {sync_first, 1'b1};

    // ------------------------------------------------------------------
    // Step counter
    // ------------------------------------------------------------------
    // Counts above LAST_COUNT are unused and restart the settle step.
    always_comb
        if (count == LAST_COUNT)     count_next = LAST_COUNT;
        else if (count > LAST_COUNT) count_next = 6'd0;
        else                         count_next = count + 6'd1;

    always_ff @(posedge clk or negedge run)
        if (!run) count <= 6'd0;
        else      count <= count_next;

    // ------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            settled <= 1'b0;
            cmp_clk <= 1'b0;
            dac_en  <= 1'b0;
            lo_en   <= 1'b0;
            ready   <= 1'b0;
        end else begin
            settled <= count_next >= TRIM_START;
            cmp_clk <= count_next[0] && count_next >= FIRST_CLOCK && count_next <= LAST_CLOCK;
            dac_en  <= count_next >= DAC_ON;
            lo_en   <= count_next >= LO_ON;
            ready   <= count_next == LAST_COUNT;
        end

    assign bias_en = run;
    assign hold    = run & ~settled;

    // ------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------
    // Each step ends on the edge that lowers cmp_clk, where the latched
    // decision is taken and the next magnitude bit is tried.
    always_comb begin
        sign_step = 1'b0;
        decide    = 5'b00000;
        trial     = 5'b00000;
        case (count)
            6'd17:   begin sign_step = 1'b1;     trial = 5'b10000; end
            6'd19:   begin decide    = 5'b10000; trial = 5'b01000; end
            6'd21:   begin decide    = 5'b01000; trial = 5'b00100; end
            6'd23:   begin decide    = 5'b00100; trial = 5'b00010; end
            6'd25:   begin decide    = 5'b00010; trial = 5'b00001; end
            6'd27:   begin decide    = 5'b00001;                   end
            default: ;
        endcase
    end

    assign clear = count < TRIM_START || count > LAST_COUNT;

    function automatic logic [5:0] search(input logic [5:0] code, input logic decision);
        logic [4:0] kept;
        if (sign_step)
            return {decision, trial};
        kept = decision == code[5] ? code[4:0] : code[4:0] & ~decide;
        return {code[5], kept | trial};
    endfunction

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            trim_i <= 6'd0;
            trim_q <= 6'd0;
        end else if (clear) begin
            trim_i <= 6'd0;
            trim_q <= 6'd0;
        end else begin
            trim_i <= search(trim_i, cmp_i);
            trim_q <= search(trim_q, cmp_q);
        end

    assign {ti5, ti4, ti3, ti2, ti1, ti0} = trim_i;
    assign {tq5, tq4, tq3, tq2, tq1, tq0} = trim_q;

endmodule
