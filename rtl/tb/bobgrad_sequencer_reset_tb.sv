`timescale 1ns / 1ps

// Reset test of the sequencer. It powers up with rst_n low and every input
// driven, releases rst_n at ten phases of the clk period, and after each
// release expects idle lines and then one proper frame on the next SHUTTER.
// Each round ends by asserting rst_n in the middle of a running frame. An x or
// z on any output at any sample, or at any change, is a failure.
module bobgrad_sequencer_reset_tb;

    import bobgrad_frame_table::*;

    localparam int PHASES = 10;

    // release phases after a rising clk edge: eight across the period, plus
    // one picosecond after and before an edge
    realtime release_phases[PHASES] = '{0.0, 0.001, 125.0, 250.0, 375.0, 500.0,
                                        625.0, 750.0, 875.0, 999.999};

    logic clk;
    logic shutter;
    logic rst_n;
    logic axis, integrate, reset, sample_h, sample_v, strobe, clear;

    bobgrad_sequencer sequencer (
        .clk(clk), .shutter(shutter), .rst_n(rst_n),
        .axis(axis), .integrate(integrate), .reset(reset),
        .sample_h(sample_h), .sample_v(sample_v), .strobe(strobe), .clear(clear)
    );

    wire [6:0] outputs = {axis, reset, integrate, sample_h, sample_v, strobe, clear};

    // check bookkeeping
    int failures = 0;
    int unknown_checks = 0;
    int value_checks = 0;
    int frames_checked = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    function automatic string named(input logic [6:0] values);
        named = $sformatf("axis %b reset %b integrate %b sample_h %b sample_v %b strobe %b clear %b",
                          values[6], values[5], values[4], values[3], values[2], values[1], values[0]);
    endfunction

    task automatic check_known(input string where);
        unknown_checks++;
        if ($isunknown(outputs))
            fail($sformatf("unknown output %s: %s", where, named(outputs)));
    endtask

    // clock
    int edges = 0;

    initial clk <= 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;
    always @(posedge clk) edges++;

    // unknowns at fixed samples, away from every clk edge
    initial begin
        #0.001 check_known("at power-up");
        #62.499;
        forever begin
            check_known("at a sample");
            #(PERIOD_NS / 8.0);
        end
    end

    // unknowns at any change
    always @(outputs) if ($realtime > 0.0) check_known("at a change");

    // state that the stimulus sets
    int  start_edge = -1000;
    int  release_edge = -1000;
    bit  release_on_edge = 1'b0;
    int  round = -1;

    // mid-cycle values; the fall of clk from x at time 0 is no sample
    always @(negedge clk) if ($realtime > 0.0) begin
        int          cycle;
        logic [6:0]  expected;
        bit          either_clear;

        cycle        = edges - start_edge;
        either_clear = 1'b0;
        if (!rst_n) begin
            expected = 7'b0000001;
        end else if (cycle >= 0 && cycle < CYCLES) begin
            expected = {lines(cycle), 1'b0};
        end else begin
            expected = 7'b0000000;

            // CLEAR falls on the first clk edge after the release; a release
            // on the edge itself may be seen on that edge or the next
            if (release_on_edge)
                either_clear = edges <= release_edge + 1;
            else if (edges == release_edge)
                expected[0] = 1'b1;
        end

        value_checks++;
        if (either_clear ? outputs[6:1] !== expected[6:1] || $isunknown(outputs[0])
                         : outputs !== expected) begin
            if (cycle >= 0 && cycle < CYCLES && rst_n)
                fail($sformatf("round %0d frame cycle %0d: %s, expected %s",
                               round, cycle, named(outputs), named(expected)));
            else
                fail($sformatf("round %0d %s: %s, expected %s", round,
                               rst_n ? "idle" : "in reset", named(outputs), named(expected)));
        end
    end

    // one frame, SHUTTER rising mid-cycle
    task automatic start_frame;
        @(posedge clk);
        #(0.3 * PERIOD_NS);
        start_edge = edges + LATENCY_EDGES;
        shutter    = 1'b1;
        repeat (2) @(posedge clk);
        #(0.3 * PERIOD_NS);
        shutter = 1'b0;
    endtask

    initial begin
        // power-up in reset
        shutter <= 1'b0;
        rst_n   <= 1'b0;
        repeat (3) @(posedge clk);

        for (int phase = 0; phase < PHASES; phase++) begin
            round = phase;

            // release at this phase of the period
            @(posedge clk);
            #(release_phases[phase] == 0.0 ? PERIOD_NS : release_phases[phase]);
            release_on_edge = release_phases[phase] == 0.0;
            release_edge    = edges;
            rst_n           = 1'b1;

            // idle, then one whole frame
            repeat (4) @(posedge clk);
            start_frame;
            repeat (LATENCY_EDGES + CYCLES + 1) @(posedge clk);
            frames_checked++;

            // a second frame, cut by rst_n at a cycle and offset of its own
            start_frame;
            repeat (phase + 1) @(posedge clk);
            #(0.1 * PERIOD_NS + phase * 70.0);
            rst_n      = 1'b0;
            start_edge = -1000;
            #0.001;
            value_checks++;
            if (outputs !== 7'b0000001)
                fail($sformatf("round %0d: rst_n low in a frame leaves %s", round, named(outputs)));
            repeat (3) @(posedge clk);
        end

        // every round ran its frame
        if (frames_checked != PHASES)
            fail($sformatf("%0d frames checked, expected %0d", frames_checked, PHASES));

        $display("unknown checks %0d, value checks %0d over %0d release phases",
                 unknown_checks, value_checks, PHASES);
        $display("checks = %0d", unknown_checks + value_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
