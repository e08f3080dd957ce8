// ------------------------------------------------------------------
// harness.svh   clock, sequencer, channels and checks for benches
// ------------------------------------------------------------------

localparam real PERIOD = 62.5;

// Kit cell models add 1 ns a cell, so an asynchronous clear is looked at
// after this many ns.
localparam real CLEAR_TIME = 10;

// ------------------------------------------------------------------
// Stimulus and device
// ------------------------------------------------------------------
// pd and por_n start unknown, as at power-up, and benches drive them from
// 1 ns on. A change at time 0 can reach the sequencer before its processes
// wait on it, and would then be lost.
logic               clk      = 1'b0;
logic               pd;
logic               por_n;
logic signed [15:0] offset_i = 16'sd0;
logic signed [15:0] offset_q = 16'sd0;

// The top level gates the clock with pd ahead of the sequencer.
wire gated_clk = clk & ~pd;

wire       cmp_i, cmp_q;
wire       bias_en, hold, lo_en, dac_en, cmp_clk, ready;
wire [5:0] ti, tq;

always #(PERIOD / 2) clk = ~clk;

sequencer dut (
    .clk(gated_clk), .pd(pd), .por_n(por_n), .cmp_i(cmp_i), .cmp_q(cmp_q),
    .bias_en(bias_en), .hold(hold), .lo_en(lo_en), .dac_en(dac_en), .cmp_clk(cmp_clk),
    .ti5(ti[5]), .ti4(ti[4]), .ti3(ti[3]), .ti2(ti[2]), .ti1(ti[1]), .ti0(ti[0]),
    .tq5(tq[5]), .tq4(tq[4]), .tq3(tq[3]), .tq2(tq[2]), .tq1(tq[1]), .tq0(tq[0]),
    .ready(ready)
);

ideal_channel channel_i (.cmp_clk(cmp_clk), .dac_en(dac_en), .code(ti), .offset(offset_i), .decision(cmp_i));
ideal_channel channel_q (.cmp_clk(cmp_clk), .dac_en(dac_en), .code(tq), .offset(offset_q), .decision(cmp_q));

wire [17:0] outputs = {bias_en, hold, lo_en, dac_en, cmp_clk, ti, tq, ready};

function automatic string show(input logic [17:0] value);
    return $sformatf("bias_en %b hold %b lo_en %b dac_en %b cmp_clk %b ti %b tq %b ready %b",
                     value[17], value[16], value[15], value[14], value[13], value[12:7], value[6:1], value[0]);
endfunction

function automatic int unknowns(input logic [17:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 18; bit_index++)
        count += $isunknown(value[bit_index]);
    return count;
endfunction

// ------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------
int passed = 0;
int failed = 0;
int missed = 0;

task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
        passed++;
    end else begin
        failed++;
        if (failed <= 20)
            $display("FAIL %s: %s", name, detail);
    end
endtask

// A listed miss is a check that the design is known to fail. It is run and
// printed, and counted apart from the failures.
task automatic known_miss(input string name, input bit ok, input string detail);
    if (ok) begin
        passed++;
        $display("FIXED %s: %s", name, detail);
    end else begin
        missed++;
        if (missed <= 5)
            $display("MISS %s: %s", name, detail);
    end
endtask

task automatic finish();
    $display("%0d passed, %0d failed, %0d known misses", passed, failed, missed);
    $finish;
endtask

// ------------------------------------------------------------------
// Sequencing
// ------------------------------------------------------------------
// pd is moved a quarter period after a falling clock edge, while the
// clock is low, so the gate makes no extra edge.
task automatic after_fall();
    @(negedge clk);
    #(PERIOD / 4);
endtask

task automatic power_down(input int cycles);
    after_fall();
    pd = 1'b1;
    repeat (cycles) @(negedge clk);
    #(PERIOD / 4);
endtask

// Samples are taken a quarter period after each rising edge.
task automatic next_sample();
    @(posedge clk);
    #(PERIOD / 4);
endtask

// ideal DAC shift of a final code, in 0.1 mV
// shift of the applied code, with the half-LSB cell on as after the search
function automatic int dac_shift(input logic [5:0] code);
    int size = 20 * code[4:0] + 10;
    return code[5] ? -size : size;
endfunction

// shift during the search, with the half-LSB cell off
function automatic int search_shift(input logic [5:0] code);
    int size = 20 * code[4:0];
    return code[5] ? -size : size;
endfunction

// final code of the search for an offset, worked out bit by bit
function automatic logic [5:0] reference_code(input int offset);
    logic [5:0] code = {offset > 0, 5'b00000};
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        code[bit_index] = 1'b1;
        if ((offset + search_shift(code) > 0) != code[5])
            code[bit_index] = 1'b0;
    end
    return code;
endfunction
