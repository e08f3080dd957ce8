// ------------------------------------------------------------------
// channel_sweep_tb.sv   model gain against IF and input level
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_sweep_tb;

    // channel parameters in the units that the model bench prints, set
    // with iverilog -P
    parameter real ron_ohm      = 40.0;
    parameter real window_pct   = 22.0;
    parameter real rf_ohm       = 3200.0;
    parameter real cf_pf        = 3.05;
    parameter real tia_gain     = 282.0;
    parameter real tia_pole_mhz = 0.76;
    parameter real out_sat_v    = 1.0;
    parameter real out_knee     = 2.0;

    // source and LO as in the transistor gain bench
    parameter real rs_ohm = 50.0;
    parameter real flo_hz = 433.92e6;

    // gain sweep from first_mhz up, points_per_octave points an octave
    parameter real    first_mhz         = 0.5;
    parameter integer octaves           = 5;
    parameter integer points_per_octave = 4;
    parameter real    gain_v            = 10e-3;

    // level sweep at level_mhz, in dB steps of the source amplitude
    parameter real    level_mhz  = 2.0;
    parameter real    first_v    = 5e-3;
    parameter integer level_steps = 40;
    parameter real    step_db    = 1.0;

    localparam real pi        = 3.14159265358979;
    localparam real step_ns   = 0.25;
    localparam real settle_ns = 300.0;

    logic bias_en = 1'b1;
    logic lo_en   = 1'b1;
    logic hold    = 1'b0;
    real  rf_v     = 0.0;
    real  if_hz    = 1e6;
    real  offset_v = 0.0;
    real  dac_a    = 0.0;
    real  out_v;

    channel #(
        .rs_ohm(rs_ohm), .flo_hz(flo_hz),
        .ron_ohm(ron_ohm), .window(window_pct / 100.0),
        .rf_ohm(rf_ohm), .cf_farad(cf_pf * 1e-12), .tia_gain(tia_gain),
        .tia_pole_hz(tia_pole_mhz * 1e6),
        .out_sat_v(out_sat_v), .out_knee(out_knee), .step_ns(step_ns)
    ) dut (.*);

    // ------------------------------------------------------------------
    // Tone at the output
    // ------------------------------------------------------------------
    // Amplitude of the IF tone over one period after settling, sampled
    // half a step after the model's updates to avoid a race
    task automatic output_tone(input real amplitude, input real frequency, output real tone);
        real sum_cos, sum_sin, phase;
        integer n, count;
        rf_v  = amplitude;
        if_hz = frequency;
        #(settle_ns + 0.5 * step_ns);
        count   = $rtoi(1e9 / frequency / step_ns);
        sum_cos = 0.0;
        sum_sin = 0.0;
        for (n = 0; n < count; n++) begin
            #(step_ns);
            phase = 2.0 * pi * frequency * $realtime * 1e-9;
            sum_cos += out_v * $cos(phase);
            sum_sin += out_v * $sin(phase);
        end
        tone = 2.0 / count * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin);
        #(0.5 * step_ns);
    endtask

    function automatic real available_dbm(input real open_circuit_v);
        return 10.0 * $log10(open_circuit_v * open_circuit_v / (8.0 * rs_ohm) / 1e-3);
    endfunction

    // ------------------------------------------------------------------
    // Sweeps
    // ------------------------------------------------------------------
    string gain_path, level_path;
    integer handle, n;
    real frequency, amplitude, tone, small_gain;

    initial begin
        if (!$value$plusargs("gain=%s", gain_path) || !$value$plusargs("level=%s", level_path))
            $fatal(1, "channel_sweep_tb: give +gain=TABLE and +level=TABLE");

        handle = $fopen(gain_path, "w");
        if (handle == 0)
            $fatal(1, "channel_sweep_tb: cannot write %s", gain_path);
        $fdisplay(handle, "if_mhz gain_db");
        for (n = 0; n <= octaves * points_per_octave; n++) begin
            frequency = first_mhz * 1e6 * $pow(2.0, real'(n) / points_per_octave);
            output_tone(gain_v, frequency, tone);
            $fdisplay(handle, "%.6g %.4f", frequency * 1e-6, 20.0 * $log10(tone / gain_v));
        end
        $fclose(handle);

        handle = $fopen(level_path, "w");
        if (handle == 0)
            $fatal(1, "channel_sweep_tb: cannot write %s", level_path);
        $fdisplay(handle, "aoc_mv power_dbm output_mv linear_mv gain_db");
        for (n = 0; n <= level_steps; n++) begin
            amplitude = first_v * $pow(10.0, n * step_db / 20.0);
            output_tone(amplitude, level_mhz * 1e6, tone);
            if (n == 0)
                small_gain = tone / amplitude;
            $fdisplay(handle, "%.5g %.4f %.5g %.5g %.4f", amplitude * 1e3, available_dbm(amplitude),
                tone * 1e3, small_gain * amplitude * 1e3, 20.0 * $log10(tone / amplitude));
        end
        $fclose(handle);
        $finish;
    end

endmodule
