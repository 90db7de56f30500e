// Records of the converter model: linearity and tone over its mismatch draws, or the transistor ramp.
`timescale 1ps/1ps

module flash_adc_model_tb #(
    parameter real VREFP = 0.8,
    parameter real VREFN = 0.4,
    parameter real VCM = 0.6,
    parameter real OFFSET_MEAN = 0.0,
    parameter real OFFSET_SIGMA = 0.0,
    parameter real NOISE = 0.0,
    parameter real EDGE_LOW = 0.0,
    parameter real EDGE_HIGH = 0.0,
    parameter real DECISION_OFFSET = 0.0,
    parameter real DECISION_TAU = 0.0,
    parameter real WINDOW = 1.0,
    parameter real DELAY_LOW = 0.0,
    parameter real DELAY_MID = 0.0,
    parameter real DELAY_HIGH = 0.0,
    parameter real MEMORY = 0.0,
    parameter int  DRAWS = 200,
    parameter int  FIRST_SEED = 1,
    parameter real FCLK = 300e6,              // Hz
    parameter int  RAMP_STEPS = 16,           // ramp samples a nominal LSB
    parameter int  TONE_SAMPLES = 1024,
    parameter int  TONE_CYCLES = 479,         // odd, so the record is coherent
    parameter int  RAMP_COUNT = 0,            // samples of the transistor ramp, 0 for the draws
    parameter int  RAMP_WARMUP = 8,           // periods before the transistor ramp leaves its start
    parameter real RAMP_SWING = 0.208,        // V, each line's transistor ramp about VCM
    parameter real APERTURE = 0.0,            // s, from the CLK rise to the sampling instant
    parameter      RECORD = "model_codes.txt"
);

    localparam real Lsb = (VREFP - VREFN) * 2.0 / 64.0;
    localparam real RampSpan = 40.0 * Lsb;          // peak, wide enough for a gain loss
    localparam real ToneAmplitude = 31.5 * Lsb;     // peak at the centres of codes 0 and 63
    localparam real Pi = 3.141592653589793;
    localparam int  Warmup = 4;
    localparam int  RampSamples = 2 * int'(RampSpan / Lsb * RAMP_STEPS) + 1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    int unsigned seed = 0;
    real         vinp = VCM, vinn = VCM, slope_p = 0.0, slope_n = 0.0;
    logic [62:0] therm;
    logic [5:0]  code;

    flash_adc_model #(
        .VREFP(VREFP), .VREFN(VREFN), .OFFSET_MEAN(OFFSET_MEAN), .OFFSET_SIGMA(OFFSET_SIGMA),
        .NOISE(NOISE), .EDGE_LOW(EDGE_LOW), .EDGE_HIGH(EDGE_HIGH),
        .DECISION_OFFSET(DECISION_OFFSET), .DECISION_TAU(DECISION_TAU), .WINDOW(WINDOW),
        .DELAY_LOW(DELAY_LOW), .DELAY_MID(DELAY_MID), .DELAY_HIGH(DELAY_HIGH), .MEMORY(MEMORY)
    ) dut (.*);

    localparam longint HalfPeriod = longint'(0.5e12 / FCLK);
    always #(HalfPeriod) clk = ~clk;

    // One differential sample and its slope, applied ahead of the rising edge
    task automatic apply(input real differential, input real slope);
        @(negedge clk);
        vinp = VCM + differential / 2.0;
        vinn = VCM - differential / 2.0;
        slope_p = slope / 2.0;
        slope_n = -slope / 2.0;
    endtask

    // TRANSISTOR RAMP
    // The ramp of adc_ramp leaves -2 RAMP_SWING at the CLK rise of sample 0 and is read
    // where the slices sample it.
    localparam real Period = 1.0 / FCLK;
    localparam real Slope = 4.0 * RAMP_SWING / ((RAMP_COUNT > 0 ? RAMP_COUNT : 1) * Period);   // V/s, differential

    function automatic real elapsed(input int k);
        return k * Period + APERTURE;
    endfunction

    function automatic real ramp(input int k);
        if (elapsed(k) <= 0.0)
            return -2.0 * RAMP_SWING;
        if (elapsed(k) >= RAMP_COUNT * Period)
            return 2.0 * RAMP_SWING;
        return -2.0 * RAMP_SWING + Slope * elapsed(k);
    endfunction

    function automatic real ramp_slope(input int k);
        return (elapsed(k) > 0.0 && elapsed(k) < RAMP_COUNT * Period) ? Slope : 0.0;
    endfunction

    int channel;
    real value;

    initial begin
        channel = $fopen(RECORD, "w");
        if (channel == 0)
            $fatal(1, "cannot write %s", RECORD);
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // The code of sample k is registered on the edge of sample k + 1.
        if (RAMP_COUNT > 0) begin
            seed = 1;
            for (int k = -RAMP_WARMUP; k <= RAMP_COUNT; k++) begin
                apply(ramp(k), ramp_slope(k));
                @(posedge clk);
                #1;
                if (k > 0)
                    $fwrite(channel, " %0d", code);
            end
            $fwrite(channel, "\n");
        end else for (int draw = 0; draw < DRAWS; draw++) begin
            seed = FIRST_SEED + draw;

            // SLOW RAMP
            $fwrite(channel, "ramp %0d %0d", seed, RAMP_STEPS);
            for (int k = -Warmup; k <= RampSamples; k++) begin
                apply(-RampSpan + (k < 0 ? 0 : k) * Lsb / RAMP_STEPS, 0.0);
                @(posedge clk);
                #1;
                if (k > 0)
                    $fwrite(channel, " %0d", code);
            end
            $fwrite(channel, "\n");

            // TONE
            $fwrite(channel, "tone %0d %0d", seed, TONE_CYCLES);
            for (int k = -Warmup; k <= TONE_SAMPLES; k++) begin
                value = 2.0 * Pi * TONE_CYCLES * k / TONE_SAMPLES;
                apply(ToneAmplitude * $sin(value),
                    ToneAmplitude * $cos(value) * 2.0 * Pi * TONE_CYCLES * FCLK / TONE_SAMPLES);
                @(posedge clk);
                #1;
                if (k > 0)
                    $fwrite(channel, " %0d", code);
            end
            $fwrite(channel, "\n");
        end

        $fclose(channel);
        $finish;
    end

endmodule
