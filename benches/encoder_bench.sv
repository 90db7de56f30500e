// Self-checking encoder bench on the comparator outputs of the ideal converter model.
`timescale 1ps/1ps

module encoder_bench #(
    parameter int DOUBLES_PER_CODE = 40,
    parameter int RANDOM_SEED = 20261,
    parameter int SHOWN = 10                  // failures printed in full
);

    localparam real Vcm = 0.6;                // V
    localparam real Lsb = 12.5e-3;            // V
    localparam int  HalfPeriod = 1667;        // ps, 300 MS/s
    localparam int  Settle = 100;             // ps after the rising edge

    logic        clk = 1'b0;
    logic        rst_n;
    int unsigned seed = 0;
    real         vinp = Vcm, vinn = Vcm, slope_p = 0.0, slope_n = 0.0;
    logic [62:0] therm;
    logic [5:0]  code;

    flash_adc_model dut (.*);

    always #(HalfPeriod) clk = ~clk;

    // REFERENCE
    // Majority of each comparator and its two neighbours, 1 below the scale and 0 above it
    function automatic logic [62:0] majority(input logic [62:0] raw);
        logic [64:0] padded;
        padded = {1'b0, raw, 1'b1};
        for (int n = 0; n < 63; n++)
            majority[n] = int'(padded[n]) + int'(padded[n + 1]) + int'(padded[n + 2]) >= 2;
    endfunction

    function automatic int ones(input logic [62:0] value);
        ones = 0;
        for (int n = 0; n < 63; n++)
            ones += int'(value[n]);
    endfunction

    function automatic bit is_thermometer(input logic [62:0] value);
        return (({1'b0, value} + 64'd1) & {1'b0, value}) == 64'd0;
    endfunction

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input int want, input string what, input logic [62:0] raw);
        checks++;
        if ($isunknown(code) || code !== want[5:0]) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s: therm %h, code %0d (%b), expected %0d", what, raw, code, code, want);
        end
    endtask

    // INPUT
    // The model compares on the rising edge and the encoder registers the code on the next one.
    task automatic centre(input int count);
        real differential;
        differential = (count - 31.5) * Lsb;
        @(negedge clk);
        vinp = Vcm + differential / 2.0;
        vinn = Vcm - differential / 2.0;
        @(posedge clk);
    endtask

    // BUBBLES
    // The model's own comparison of a code centre is held by a force on its therm, which
    // then follows the forced value clock by clock. A force cannot take an automatic
    // variable, so base and forced are kept at module level.
    logic [62:0] base, forced;

    task automatic hold(input int count);
        centre(count);
        #(Settle);
        base = dut.therm;
        forced = base;
        force dut.therm = forced;
    endtask

    task automatic flipped(input logic [62:0] flips, input string what);
        @(negedge clk);
        forced = base ^ flips;
        @(posedge clk);
        #(Settle);
        check(ones(majority(forced)), what, forced);
    endtask

    int singles = 0;
    int doubles = 0;
    int replaced = 0;
    int state = RANDOM_SEED;
    int previous;

    initial begin
        // RESET
        // The thresholds are drawn on a change of seed, and its declaration makes none.
        rst_n = 1'b0;
        centre(0);
        seed = 1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // EVERY CODE
        // The code must still be the previous one on the edge that samples the new input.
        for (int count = 0; count <= 63; count++) begin
            previous = code;
            centre(count);
            #(Settle);
            check(previous, $sformatf("code %0d, one clock early", count), dut.therm);
            @(posedge clk);
            #(Settle);
            check(count, $sformatf("code %0d", count), dut.therm);
        end

        // EVERY SINGLE BUBBLE
        for (int count = 0; count <= 63; count++) begin
            hold(count);
            for (int n = 0; n < 63; n++) begin
                flipped(63'd1 << n, $sformatf("code %0d, T%0d flipped", count, n + 1));
                singles++;
            end
            release dut.therm;
        end

        // RANDOM DOUBLE BUBBLES
        // Two flips at least three comparators apart. Flips at T(c-1) and T(c+2) of code c
        // still leave 1010 around the transition after the majority, which three inputs
        // cannot clean, so such a draw is replaced.
        for (int count = 0; count <= 63; count++) begin
            hold(count);
            repeat (DOUBLES_PER_CODE) begin
                int first, second;
                logic [62:0] flips;
                forever begin
                    first = $unsigned($random(state)) % 63;
                    second = $unsigned($random(state)) % 63;
                    flips = (63'd1 << first) | (63'd1 << second);
                    if (first - second < 3 && second - first < 3)
                        continue;
                    if (is_thermometer(majority(base ^ flips)))
                        break;
                    replaced++;
                end
                flipped(flips, $sformatf("code %0d, T%0d and T%0d flipped", count, first + 1, second + 1));
                doubles++;
            end
            release dut.therm;
        end

        $display("%0d checks: every code twice, %0d single bubbles, %0d double bubbles (%0d draws replaced)",
            checks, singles, doubles, replaced);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
