// Real-number model of the flash converter, with the encoder RTL behind its comparators.
`timescale 1ps/1ps

module flash_adc_model #(
    parameter real VREFP = 0.8,               // V, string ends
    parameter real VREFN = 0.4,
    parameter real OFFSET_MEAN = 0.0,         // V, residual offset after autozero
    parameter real OFFSET_SIGMA = 0.0,        // V
    parameter real NOISE = 0.0,               // V rms, input-referred, each comparison
    parameter real EDGE_LOW = 0.0,            // V, threshold error of comparator 1 (kick)
    parameter real EDGE_HIGH = 0.0,           // V, threshold error of comparator 63
    parameter real DECISION_OFFSET = 0.0,     // s, decision time at 1 mV
    parameter real DECISION_TAU = 0.0,        // s, regeneration time constant
    parameter real WINDOW = 1.0,              // s, comparison window
    parameter real DELAY_LOW = 0.0,           // s, track delay at 0.4 V
    parameter real DELAY_MID = 0.0,           // s, track delay at 0.6 V
    parameter real DELAY_HIGH = 0.0,          // s, track delay at 0.8 V
    parameter real MEMORY = 0.0               // share of the previous sample left on the plates
) (
    input  logic        clk,
    input  logic        rst_n,
    input  int unsigned seed,                 // mismatch draw, taken again on every change
    input  real         vinp,                 // V, input lines at the sampling instant
    input  real         vinn,
    input  real         slope_p,              // V/s, their slopes there
    input  real         slope_n,
    output logic [62:0] therm,                // therm[n] from comparator n+1
    output logic [5:0]  code
);

    localparam int Comparators = 63;
    localparam real Millivolt = 1e-3;

    // STRING
    // Comparator k compares the input with taps k and 64 - k.
    function automatic real tap(input int k);
        return VREFN + k * (VREFP - VREFN) / 64.0;
    endfunction

    // RANDOM NUMBERS
    // A 64-bit xorshift generator and Box-Muller, so that every simulator draws the same.
    longint unsigned state;

    function automatic longint unsigned next_state(input longint unsigned value);
        value ^= value << 13;
        value ^= value >> 7;
        value ^= value << 17;
        return value;
    endfunction

    function automatic real uniform();
        state = next_state(state);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // THRESHOLDS
    // Nominal tap difference, the kick's gain loss as a line through the two edge errors,
    // and each comparator's own residual offset.
    real threshold [Comparators];

    task automatic draw(input int unsigned value);
        state = 64'h9e3779b97f4a7c15 ^ (longint'(value) << 20) ^ longint'(value);
        repeat (4) state = next_state(state);
        for (int n = 0; n < Comparators; n++)
            threshold[n] = tap(n + 1) - tap(63 - n)
                + EDGE_LOW + (EDGE_HIGH - EDGE_LOW) * n / (Comparators - 1)
                + OFFSET_MEAN + OFFSET_SIGMA * gauss();
    endtask

    initial
        draw(seed);

    always @(seed)
        draw(seed);

    // TRACKING
    // Each plate lags its line by a level-dependent delay, a parabola through three levels.
    function automatic real track_delay(input real level);
        real x;
        x = (level - 0.6) / 0.2;
        return DELAY_MID + x * (DELAY_HIGH - DELAY_LOW) / 2.0
            + x * x * ((DELAY_HIGH + DELAY_LOW) / 2.0 - DELAY_MID);
    endfunction

    // DECISION
    // A comparator regenerates in DECISION_OFFSET + DECISION_TAU ln(1 mV / |v|). An overdrive
    // below the smallest that decides within the window leaves the latch as it was.
    real smallest_decided;

    initial
        smallest_decided = (DECISION_TAU > 0.0)
            ? Millivolt * $exp((DECISION_OFFSET - WINDOW) / DECISION_TAU)
            : 0.0;

    real previous_sample = 0.0;

    always @(posedge clk) begin
        real sample, overdrive;
        logic [62:0] decided;

        sample = (vinp - slope_p * track_delay(vinp)) - (vinn - slope_n * track_delay(vinn));
        sample = sample + MEMORY * (previous_sample - sample);
        previous_sample = sample;

        decided = therm;
        for (int n = 0; n < Comparators; n++) begin
            overdrive = sample - threshold[n];
            if (NOISE > 0.0)
                overdrive = overdrive + NOISE * gauss();
            if (overdrive > smallest_decided)
                decided[n] = 1'b1;
            else if (overdrive < -smallest_decided)
                decided[n] = 1'b0;
        end
        therm <= decided;
    end

    initial
        therm = '0;

    // ENCODER
    adc_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
