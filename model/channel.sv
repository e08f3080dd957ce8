// ------------------------------------------------------------------
// channel.sv   real-number model of one receive channel
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module channel #(
    // source and coupling
    parameter real rs_ohm      = 50.0,
    parameter real cac_farad   = 20e-12,
    parameter real flo_hz      = 433.92e6,

    // switch pair
    parameter real ron_ohm     = 40.0,
    parameter real window      = 0.22,

    // TIA
    parameter real rf_ohm      = 3200.0,
    parameter real cf_farad    = 3.05e-12,
    parameter real tia_gain    = 282.0,
    parameter real tia_pole_hz = 0.76e6,
    parameter real out_sat_v   = 1.0,
    parameter real out_knee    = 2.0,

    parameter real step_ns     = 0.25
) (
    input  logic bias_en,
    input  logic lo_en,
    input  logic hold,
    input  real  rf_v,
    input  real  if_hz,
    input  real  offset_v,
    input  real  dac_a,
    output real  out_v
);

    localparam real pi = 3.14159265358979;

    // ------------------------------------------------------------------
    // Complex arithmetic
    // ------------------------------------------------------------------
    task automatic complex_multiply(input real ar, ai, br, bi, output real yr, yi);
        yr = ar * br - ai * bi;
        yi = ar * bi + ai * br;
    endtask

    task automatic complex_divide(input real ar, ai, br, bi, output real yr, yi);
        real norm;
        norm = br * br + bi * bi;
        yr = (ar * br + ai * bi) / norm;
        yi = (ai * br - ar * bi) / norm;
    endtask

    // ------------------------------------------------------------------
    // Passive mixer
    // ------------------------------------------------------------------
    // Fundamental of a conducting window of the given share of the LO
    // period, sqrt(2)/pi for 25%.
    function automatic real conversion_factor(input real share);
        return 2.0 / pi * $sin(pi * share);
    endfunction

    // Series resistance of a conducting path at RF: the source, the
    // coupling capacitor's reactance and the switch pair
    function automatic real path_ohm();
        real reactance;
        reactance = 1.0 / (2.0 * pi * flo_hz * cac_farad);
        return $sqrt((rs_ohm + ron_ohm) ** 2 + reactance ** 2);
    endfunction

    // ------------------------------------------------------------------
    // TIA
    // ------------------------------------------------------------------
    // Differential output over differential input current at frequency
    // f. Each input sees the mixer as a Norton source with path_ohm /
    // window in parallel, and the TIA's own input impedance Zf / (1 + A)
    // takes its share of the current.
    task automatic transimpedance(input real f, input logic loaded, output real zr, output real zi);
        real b, fr, fi, ar, ai, one_r, one_i, nr, ni, inr, ini, source_ohm, lr, li;
        b = 2.0 * pi * f * rf_ohm * cf_farad;
        complex_divide(rf_ohm, 0.0, 1.0, b, fr, fi);
        complex_divide(tia_gain, 0.0, 1.0, f / tia_pole_hz, ar, ai);
        one_r = 1.0 + ar;
        one_i = ai;
        complex_multiply(fr, fi, ar, ai, nr, ni);
        complex_divide(nr, ni, one_r, one_i, zr, zi);
        if (loaded) begin
            complex_divide(fr, fi, one_r, one_i, inr, ini);
            source_ohm = path_ohm() / window;
            complex_divide(source_ohm, 0.0, source_ohm + inr, ini, lr, li);
            complex_multiply(zr, zi, lr, li, zr, zi);
        end
    endtask

    // ------------------------------------------------------------------
    // Output compression
    // ------------------------------------------------------------------
    // Rapp's limiter: linear below out_sat_v, flat above, out_knee sets
    // how sharp the bend is
    function automatic real compress(input real linear);
        real ratio;
        ratio = $pow((linear < 0.0 ? -linear : linear) / out_sat_v, 2.0 * out_knee);
        return linear / $pow(1.0 + ratio, 1.0 / (2.0 * out_knee));
    endfunction

    // ------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------
    real tone_volts_per_volt, tone_phase, dc_ohm;
    real envelope, level, now, decay;
    logic running, receiving;

    assign running   = bias_en && lo_en;
    assign receiving = running && !hold;

    always_comb begin
        real zr, zi;
        transimpedance(if_hz < 0.0 ? -if_hz : if_hz, running, zr, zi);
        tone_volts_per_volt = conversion_factor(window) / path_ohm() * $sqrt(zr * zr + zi * zi);
        tone_phase = $atan2(zi, zr);
        transimpedance(0.0, running, zr, zi);
        dc_ohm = zr;
    end

    // The tone is taken in its steady state, and its envelope and the DC
    // level settle with the closed-loop IF pole Rf Cf.
    initial begin
        envelope = 0.0;
        level    = 0.0;
        out_v    = 0.0;
        decay    = 1.0 - $exp(-step_ns * 1e-9 / (rf_ohm * cf_farad));
        forever begin
            #(step_ns);
            now = $realtime * 1e-9;
            if (!bias_en) begin
                envelope = 0.0;
                level    = 0.0;
                out_v    = 0.0;
            end else begin
                envelope += ((receiving ? tone_volts_per_volt * rf_v : 0.0) - envelope) * decay;
                level    += (offset_v + (hold ? 0.0 : dac_a * dc_ohm) - level) * decay;
                out_v = compress(level + envelope * $cos(2.0 * pi * if_hz * now + tone_phase));
            end
        end
    end

endmodule
