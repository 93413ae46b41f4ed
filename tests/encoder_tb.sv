// =============================================================================
// encoder_tb.sv : self-checking testbench of lepfold_encoder
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module encoder_tb;

    localparam real PERIOD      = 5.0;
    localparam real LATCH_DELAY = 0.3;
    localparam real CHECK_DELAY = 1.0;
    localparam int  LATENCY     = 2;
    localparam int  WAKE_CYCLES = 8;
    localparam real LSB_VOLTS   = 0.0125;

    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [15:0] fine     = '0;
    logic [2:0]  coarse   = '0;
    logic        range_lo = 1'b0;
    logic        range_hi = 1'b0;
    logic [5:0]  dout;
    logic        valid;

    lepfold_encoder dut (
        .clk      (clk),
        .pd       (pd),
        .fine     (fine),
        .coarse   (coarse),
        .range_lo (range_lo),
        .range_hi (range_hi),
        .dout     (dout),
        .valid    (valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    // x is the input in LSB, (VINP - VINN + 0.4 V) / 12.5 mV.
    function automatic int ideal_code(real x);
        if (x < 0.0)  return 0;
        if (x >= 64.0) return 63;
        return int'($floor(x));
    endfunction

    // The folders keep folding beyond full scale, so the rule holds for any x.
    function automatic logic [15:0] fine_bits(real x);
        real phase;
        for (int k = 0; k < 16; k++) begin
            phase = (x - k) - 32.0 * $floor((x - k) / 32.0);
            fine_bits[k] = (phase > 0.0) && (phase < 16.0);
        end
    endfunction

    // Bit j of the code extended cyclically, so bits 16 to 31 (and -16 to -1)
    // are the inverted copies of bits 0 to 15.
    function automatic logic cyclic_bit(logic [15:0] pattern, int j);
        if (j < 0)   return !pattern[j + 16];
        if (j > 15)  return !pattern[j - 16];
        return pattern[j];
    endfunction

    function automatic logic [2:0] coarse_bits(real x, int error_lsb);
        for (int i = 0; i < 3; i++)
            coarse_bits[i] = x > (16.0 * (i + 1) + error_lsb);
    endfunction

    function automatic real volts_to_lsb(real volts);
        return (volts + 0.4) / LSB_VOLTS;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus and check pipeline
    // -------------------------------------------------------------------------

    int    failures = 0;
    int    checks   = 0;
    int    expected_history  [LATENCY + 1];
    int    tolerance_history [LATENCY + 1];
    string label_history     [LATENCY + 1];

    task automatic clear_history();
        for (int i = 0; i <= LATENCY; i++) begin
            expected_history[i]  = -1;
            tolerance_history[i] = 0;
        end
    endtask

    task automatic report_failure(string message);
        failures++;
        if (failures <= 25) $display("FAIL %s", message);
    endtask

    // One conversion: the bits change just after the strobe edge, and the
    // code of the strobe LATENCY edges earlier is checked after this edge.
    task automatic convert(logic [15:0] f, logic [2:0] c, logic lo, logic hi,
                           int expected, string label, int tolerance = 0);
        int error;

        @(posedge clk);
        for (int i = LATENCY; i > 0; i--) begin
            expected_history[i]  = expected_history[i - 1];
            tolerance_history[i] = tolerance_history[i - 1];
            label_history[i]     = label_history[i - 1];
        end
        expected_history[0]  = expected;
        tolerance_history[0] = tolerance;
        label_history[0]     = label;

        #(LATCH_DELAY);
        fine     = f;
        coarse   = c;
        range_lo = lo;
        range_hi = hi;

        #(CHECK_DELAY - LATCH_DELAY);
        if (expected_history[LATENCY] >= 0) begin
            checks++;
            error = int'(dout) - expected_history[LATENCY];
            if (valid !== 1'b1 || $isunknown(dout) || error > tolerance_history[LATENCY]
                || -error > tolerance_history[LATENCY])
                report_failure($sformatf("%s: dout %0d valid %b, expected %0d",
                                         label_history[LATENCY], dout, valid,
                                         expected_history[LATENCY]));
        end
    endtask

    task automatic convert_x(real x, int coarse_error, real range_error, string label);
        convert(fine_bits(x), coarse_bits(x, coarse_error), x < range_error,
                x > 64.0 + range_error, ideal_code(x), label);
    endtask

    task automatic flush();
        repeat (LATENCY) convert('0, '0, 1'b1, 1'b0, -1, "flush");
    endtask

    // -------------------------------------------------------------------------
    // Power-down and wake
    // -------------------------------------------------------------------------

    // PD is asserted and released at the given fractions of a period after a
    // rising edge, with a steady code at the inputs throughout.
    task automatic power_cycle(real assert_phase, real release_phase, real x);
        int edges;

        @(posedge clk);
        #(assert_phase * PERIOD);
        pd = 1'b1;
        #0.05;
        if (valid !== 1'b0 || dout !== 6'd0)
            report_failure($sformatf("pd asserted at phase %.2f: dout %0d valid %b",
                                     assert_phase, dout, valid));
        clear_history();
        fine     = fine_bits(x);
        coarse   = coarse_bits(x, 0);
        range_lo = x < 0.0;
        range_hi = x > 64.0;

        repeat (3) @(posedge clk);
        #(release_phase * PERIOD);
        pd = 1'b0;

        edges = 0;
        while (valid !== 1'b1 && edges < 4 * WAKE_CYCLES) begin
            @(posedge clk);
            edges++;
            #0.05;
            if ($isunknown({valid, dout}))
                report_failure("unknown dout during wake");
        end
        checks++;
        if (edges != WAKE_CYCLES)
            report_failure($sformatf("pd released at phase %.2f: valid after %0d edges, expected %0d",
                                     release_phase, edges, WAKE_CYCLES));
        checks++;
        if (dout !== ideal_code(x))
            report_failure($sformatf("first valid code after pd at phase %.2f: %0d, expected %0d",
                                     release_phase, dout, ideal_code(x)));
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    initial begin
        real x;
        logic [15:0] pattern;
        int distance;

        clear_history();
        repeat (2) @(posedge clk);
        #1.3 pd = 1'b0;
        wait (valid === 1'b1);

        // every code with ideal bits, at the centre and near both edges
        for (int n = 0; n < 64; n++) begin
            convert_x(n + 0.5,  0, 0.0, $sformatf("code %0d centre", n));
            convert_x(n + 0.05, 0, 0.0, $sformatf("code %0d low edge", n));
            convert_x(n + 0.95, 0, 0.0, $sformatf("code %0d high edge", n));
        end

        // fold boundaries and ends
        for (int t = 0; t <= 64; t += 16) begin
            for (int d = -3; d <= 3; d++) begin
                x = t + 0.02 * d + 0.01;
                convert_x(x, 0, 0.0, $sformatf("transition %0d offset %0d", t, d));
            end
        end

        // single bubbles at each fine bit
        // A bubble next to the thermometer edge reads as a one-LSB move of the
        // edge, so only bubbles two or more bits away must be corrected exactly.
        for (int k = 0; k < 16; k++) begin
            for (int n = 0; n < 64; n++) begin
                x = n + 0.5;
                pattern = fine_bits(x);
                distance = 3;
                for (int j = 1; j <= 2; j++)
                    if (cyclic_bit(pattern, k - j) != pattern[k]
                        || cyclic_bit(pattern, k + j) != pattern[k])
                        distance = (j < distance) ? j : distance;
                if (distance > 1) begin
                    pattern[k] = !pattern[k];
                    convert(pattern, coarse_bits(x, 0), 1'b0, 1'b0, n,
                            $sformatf("bubble at bit %0d, code %0d", k, n),
                            (distance == 2) ? 1 : 0);
                end
            end
        end

        // coarse comparator errors
        for (int error = -7; error <= 7; error++) begin
            if (error == 0) continue;
            for (int t = 16; t <= 48; t += 16) begin
                for (real offset = -9.75; offset <= 9.75; offset += 0.5) begin
                    convert_x(t + offset, error, 0.0,
                              $sformatf("coarse error %0d near %0d, x = %.1f", error, t, t + offset));
                end
            end
        end

        // range comparators with offset, both signs, near each end
        for (int e = -4; e <= 4; e++) begin
            for (int d = -8; d <= 8; d++) begin
                x = 0.1 * d;
                convert_x(x, 0, 0.1 * e, $sformatf("range_lo offset %.1f, x = %.2f", 0.1 * e, x));
                x = 64.0 + 0.1 * d;
                convert_x(x, 0, 0.1 * e, $sformatf("range_hi offset %.1f, x = %.2f", 0.1 * e, x));
            end
        end

        // -0.402 V with range_lo tripping only at -0.405 V
        x = volts_to_lsb(-0.402);
        convert(fine_bits(x), coarse_bits(x, 0), 1'b0, 1'b0, 0, "-0.402 V, range_lo late");
        x = volts_to_lsb(0.402);
        convert(fine_bits(x), coarse_bits(x, 0), 1'b0, 1'b0, 63, "+0.402 V, range_hi late");

        // beyond full scale up to the rails at every supply corner
        for (int s = -1; s <= 1; s += 2) begin
            convert_x(volts_to_lsb(s * 0.45), 0, 0.0, $sformatf("%+.2f V", s * 0.45));
            convert_x(volts_to_lsb(s * 0.52), 0, 0.0, $sformatf("%+.2f V", s * 0.52));
            convert_x(volts_to_lsb(s * 0.60), 0, 0.0, $sformatf("%+.2f V", s * 0.60));
            convert_x(volts_to_lsb(s * 1.08), 0, 0.0, $sformatf("%+.2f V rail", s * 1.08));
            convert_x(volts_to_lsb(s * 1.20), 0, 0.0, $sformatf("%+.2f V rail", s * 1.20));
            convert_x(volts_to_lsb(s * 1.32), 0, 0.0, $sformatf("%+.2f V rail", s * 1.32));
        end

        // sweep from rail to rail
        for (real v = -1.3213; v <= 1.32; v += 0.005)
            convert_x(volts_to_lsb(v), 0, 0.0, $sformatf("sweep %+.3f V", v));
        flush();

        // latency of a single step
        repeat (4) convert_x(10.5, 0, 0.0, "step start");
        convert_x(50.5, 0, 0.0, "step");
        for (int edges = 1; edges <= 4; edges++) begin
            @(posedge clk);
            #(CHECK_DELAY);
            checks++;
            if ((edges < LATENCY && dout !== 6'd10) || (edges >= LATENCY && dout !== 6'd50))
                report_failure($sformatf("step: dout %0d at edge %0d after the strobe", dout, edges));
        end
        clear_history();

        // power-down mid-run, released at several phases
        power_cycle(0.2, 0.1, 20.5);
        power_cycle(0.6, 0.3, 0.3);
        power_cycle(0.9, 0.55, 63.7);
        power_cycle(0.4, 0.7, 41.5);
        power_cycle(0.75, 0.9, volts_to_lsb(-0.6));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
