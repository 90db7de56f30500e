// The converter model on the transistor ramp, sampled where the slices sample it.
`timescale 1ps/1ps

module flash_adc_model_ramp_tb #(
    parameter real VREFP = 0.8,
    parameter real VREFN = 0.4,
    parameter real VCM = 0.6,
    parameter real OFFSET_MEAN = 0.0,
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
    parameter real APERTURE = 0.0,            // s, from the CLK rise to the sampling instant
    parameter real FCLK = 300e6,              // Hz
    parameter real SWING = 0.208,             // V, each line's ramp about VCM
    parameter int  WARMUP = 8,
    parameter int  COUNT = 128,
    parameter      RECORD = "model_ramp.txt"
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    int unsigned seed = 0;
    real         vinp = VCM, vinn = VCM, slope_p = 0.0, slope_n = 0.0;
    logic [62:0] therm;
    logic [5:0]  code;

    // Random offsets stay off, as in the transistor run at tt.
    flash_adc_model #(
        .VREFP(VREFP), .VREFN(VREFN), .OFFSET_MEAN(OFFSET_MEAN), .OFFSET_SIGMA(0.0),
        .NOISE(NOISE), .EDGE_LOW(EDGE_LOW), .EDGE_HIGH(EDGE_HIGH),
        .DECISION_OFFSET(DECISION_OFFSET), .DECISION_TAU(DECISION_TAU), .WINDOW(WINDOW),
        .DELAY_LOW(DELAY_LOW), .DELAY_MID(DELAY_MID), .DELAY_HIGH(DELAY_HIGH), .MEMORY(MEMORY)
    ) dut (.*);

    localparam real Period = 1.0 / FCLK;
    localparam real Slope = 4.0 * SWING / (COUNT * Period);   // V/s, differential
    localparam longint HalfPeriod = longint'(0.5e12 / FCLK);
    always #(HalfPeriod) clk = ~clk;

    // RAMP
    // The ramp leaves -2 SWING at the CLK rise of sample 0, WARMUP periods after the start.
    function automatic real ramp(input int k);
        real elapsed;
        elapsed = k * Period + APERTURE;
        if (elapsed <= 0.0)
            return -2.0 * SWING;
        if (elapsed >= COUNT * Period)
            return 2.0 * SWING;
        return -2.0 * SWING + Slope * elapsed;
    endfunction

    function automatic real ramp_slope(input int k);
        real elapsed;
        elapsed = k * Period + APERTURE;
        return (elapsed > 0.0 && elapsed < COUNT * Period) ? Slope : 0.0;
    endfunction

    int channel;

    // The code of sample k is registered on the edge of sample k + 1.
    initial begin
        channel = $fopen(RECORD, "w");
        if (channel == 0)
            $fatal(1, "cannot write %s", RECORD);
        seed = 1;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        for (int k = -WARMUP; k <= COUNT; k++) begin
            @(negedge clk);
            vinp = VCM + ramp(k) / 2.0;
            vinn = VCM - ramp(k) / 2.0;
            slope_p = ramp_slope(k) / 2.0;
            slope_n = -ramp_slope(k) / 2.0;
            @(posedge clk);
            #1;
            if (k > 0)
                $fwrite(channel, " %0d", code);
        end
        $fwrite(channel, "\n");
        $fclose(channel);
        $finish;
    end

endmodule
