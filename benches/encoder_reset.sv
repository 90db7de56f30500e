// Reset test of the encoder: no output bit may be unknown once reset is asserted.
`timescale 1ps/1ps

module encoder_reset;

    localparam int HalfPeriod = 1667;         // ps, 300 MS/s
    localparam int Settle = 100;              // ps
    localparam int Setups = 6;
    localparam logic [62:0] Known = (63'd1 << 40) - 63'd1;

    // SETUPS
    // Inputs unknown or at code 40, each with its clock running, stopped low or stopped high.
    // A stopped clock starts from its level when reset is released.
    function automatic string describe(input int setup);
        string inputs, clock;
        inputs = (setup < 3) ? "inputs unknown" : "inputs at code 40";
        case (setup % 3)
            0: clock = "clock running";
            1: clock = "clock stopped low";
            default: clock = "clock stopped high";
        endcase
        return {inputs, ", ", clock};
    endfunction

    logic                 rst_n;
    logic                 started = 1'b0;
    logic [6*Setups-1:0]  codes;

    for (genvar setup = 0; setup < Setups; setup++) begin : g_setup
        logic        clk;
        logic [62:0] therm;

        initial begin
            therm = (setup < 3) ? 'x : Known;
            clk = (setup % 3 == 2);
            if (setup % 3 != 0)
                wait (started);
            forever #(HalfPeriod) clk = ~clk;
        end

        adc_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(codes[6*setup +: 6]));
    end

    // CHECKS
    int checked = 0;
    int unknown = 0;

    task automatic check(input int setup, input string when);
        logic [5:0] code;
        int bad = 0;
        code = codes[6*setup +: 6];
        for (int b = 0; b < 6; b++) begin
            checked++;
            if ($isunknown(code[b]))
                bad++;
        end
        if (bad > 0)
            $display("UNKNOWN %s, %s: code %b", describe(setup), when, code);
        unknown += bad;
    endtask

    task automatic check_all(input string when);
        for (int setup = 0; setup < Setups; setup++)
            check(setup, when);
    endtask

    task automatic check_known(input string when);
        for (int setup = 3; setup < Setups; setup++)
            check(setup, when);
    endtask

    // SEQUENCE
    // Reset is driven from this block rather than from its declaration, so that its step from
    // X to 0 at time 0 is an edge for the register. A declaration makes no event, and with the
    // clock stopped the code would stay unknown in simulation although the silicon resets.
    initial begin
        rst_n = 1'b0;

        #(Settle);
        check_all("at once in reset");
        #(6 * HalfPeriod);
        check_all("after three clocks of reset");

        @(negedge g_setup[0].clk);
        check_all("at the end of reset");
        rst_n = 1'b1;
        started = 1'b1;

        // Each clock has risen once after two half periods and twice after four.
        #(2 * HalfPeriod + Settle);
        check_known("after the first edge");
        #(2 * HalfPeriod);
        check_known("after the second edge");

        $display("%0d output bits checked", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
