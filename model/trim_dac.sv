// ------------------------------------------------------------------
// trim_dac.sv   signed trim DAC as a real current
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// The units follow the schematic: MB is the diode of the ibias
// reference, MS0 to MS4 the bit sources and MH the half-LSB source, all of
// one size. A positive dac_a raises the differential TIA output, so s
// high, which steers the magnitude to outp, gives a negative current.
module trim_dac_model #(
    parameter real IBIAS_A   = 10e-6,
    parameter int  MB_UNITS  = 32,
    parameter int  MS0_UNITS = 2,
    parameter int  MS1_UNITS = 4,
    parameter int  MS2_UNITS = 8,
    parameter int  MS3_UNITS = 16,
    parameter int  MS4_UNITS = 32,
    parameter int  MH_UNITS  = 1
) (
    input  logic [5:0] code,
    input  logic       dac_en,
    output real        dac_a
);

    localparam real UNIT_A = IBIAS_A / MB_UNITS;

    // An unknown code or enable gives NaN, which the comparator model
    // turns into an unknown decision instead of a plausible one.
    localparam logic [63:0] NAN = 64'h7ff8_0000_0000_0000;

    function automatic real current(input logic [5:0] value, input logic half);
        int units;
        if ($isunknown(value) || $isunknown(half))
            return $bitstoreal(NAN);
        units = MS4_UNITS * value[4] + MS3_UNITS * value[3] + MS2_UNITS * value[2]
              + MS1_UNITS * value[1] + MS0_UNITS * value[0] + MH_UNITS * half;
        return (value[5] ? -1.0 : 1.0) * UNIT_A * units;
    endfunction

    assign dac_a = current(code, dac_en);

endmodule
