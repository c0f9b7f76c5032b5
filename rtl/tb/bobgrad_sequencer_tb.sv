`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the real-number pixel model.
// Every frame line is compared with the frame table in the middle of every
// clk cycle, the integration time is timed on the lines themselves, and the
// salient bit is compared after every STROBE with the bit that the pattern
// must give. Each failed check prints one FAIL line and counts.
module bobgrad_sequencer_tb;

    import bobgrad_frame_table::*;

    localparam real VDD            = 1.8;
    localparam real VMID           = 1.1;
    localparam real THRESHOLD      = 0.020;
    localparam real T_INT_NS       = 4.0 * PERIOD_NS;
    localparam int  FRAME_SPACING  = 24;
    localparam int  PATTERNS       = 6;
    localparam int  CURRENTS       = 3;
    localparam real BRIGHT_RATIO   = 4.0;

    // bench and sequencer
    logic clk;
    logic shutter;
    logic rst_n;
    logic axis, integrate, reset, sample_h, sample_v, strobe, clear;

    bobgrad_sequencer sequencer (
        .clk(clk), .shutter(shutter), .rst_n(rst_n),
        .axis(axis), .integrate(integrate), .reset(reset),
        .sample_h(sample_h), .sample_v(sample_v), .strobe(strobe), .clear(clear)
    );

    // pixel model and its four neighbours
    real iph, iph_left, iph_right, iph_up, iph_down;
    real pr_left, pr_right, pr_up, pr_down;
    real vdd, vmid, vth;
    wire real pr, int_v, grad_h, grad_v;
    wire logic sal;

    bobgrad_receptor_model left  (.iph(iph_left),  .pr(pr_left));
    bobgrad_receptor_model right (.iph(iph_right), .pr(pr_right));
    bobgrad_receptor_model up    (.iph(iph_up),    .pr(pr_up));
    bobgrad_receptor_model down  (.iph(iph_down),  .pr(pr_down));

    bobgrad_model pixel (
        .iph(iph), .pr_left(pr_left), .pr_right(pr_right), .pr_up(pr_up), .pr_down(pr_down),
        .vdd(vdd), .vmid(vmid), .vth(vth),
        .axis(axis), .integrate(integrate), .reset(reset),
        .sample_h(sample_h), .sample_v(sample_v), .strobe(strobe), .clear(clear),
        .trim_h(5'd0), .trim_v(5'd0),
        .pr(pr), .int_v(int_v), .grad_h(grad_h), .grad_v(grad_v), .sal(sal)
    );

    // check bookkeeping
    int failures = 0;
    int table_checks = 0;
    int integration_checks = 0;
    int sal_checks = 0;
    int clear_checks = 0;
    int move_checks = 0;
    int checks = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // clock
    int      edges = 0;
    realtime last_edge = -1.0;

    initial clk <= 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    // frame under way, as the bench scheduled it
    bit      checking = 1'b0;
    int      frame = -1;
    int      start_edge = -1000;
    realtime start_time = -1.0;
    realtime end_time = -1.0;
    bit      frame_bit;
    string   frame_name;
    int      release_edge = -1;
    bit      expected_sal = 1'b0;
    int      integrations = 0;
    int      resets_fallen = 0;

    // gain from the model's own figures
    real gain;

    initial begin
        gain = bobgrad_model_parameters::get("int_rate_v_per_s") * T_INT_NS * 1.0e-9
             * bobgrad_model_parameters::get("kappa")
             / (2.0 * bobgrad_model_parameters::get("ut_v"))
             * bobgrad_model_parameters::get("hold_gain");
        vdd  = VDD;
        vmid = VMID;
        vth  = VMID + THRESHOLD * gain;
        $display("gain %0.4f from the model parameters, VTH %0.4f V", gain, vth);
    end

    // mid-cycle samples
    always @(negedge clk) if (checking) begin
        int          cycle;
        bit          in_frame;
        logic [5:0]  expected;
        logic [5:0]  seen;
        logic        expected_clear;

        cycle    = edges - start_edge;
        in_frame = cycle >= 0 && cycle < CYCLES;
        expected = in_frame ? lines(cycle) : 6'b000000;
        seen     = {axis, reset, integrate, sample_h, sample_v, strobe};

        for (int index = 0; index < 6; index++) begin
            table_checks++;
            if (seen[index] !== expected[index] && in_frame)
                fail($sformatf("frame %0d cycle %0d: %s is %b, the table gives %b",
                               frame, cycle, line_name(index), seen[index], expected[index]));
            else if (seen[index] !== expected[index])
                fail($sformatf("between frames: %s is %b, idle is 0",
                               line_name(index), seen[index]));
        end

        // CLEAR from rst_n until the first clk edge after its release
        expected_clear = !rst_n || edges == release_edge;
        clear_checks++;
        if (clear !== expected_clear)
            fail($sformatf("clear is %b with rst_n %b, expected %b", clear, rst_n, expected_clear));

        // SAL holds the bit of the last STROBE, or low after CLEAR
        if (expected_clear) expected_sal = 1'b0;
        if (in_frame && cycle == CYCLES - 1) begin
            expected_sal = frame_bit;
            $display("frame %0d %s iph %0.3g A: GRAD_H %0.4f V GRAD_V %0.4f V SAL %b expected %b",
                     frame, frame_name, iph, grad_h, grad_v, sal, frame_bit);
        end
        sal_checks++;
        if (sal !== expected_sal && in_frame && cycle == CYCLES - 1)
            fail($sformatf("frame %0d %s: SAL is %b after STROBE, expected %b",
                           frame, frame_name, sal, expected_sal));
        else if (sal !== expected_sal)
            fail($sformatf("SAL is %b, expected %b from the last STROBE or CLEAR",
                           sal, expected_sal));

        // both integrations done by the end of the frame
        if (cycle == CYCLES) begin
            integration_checks++;
            if (integrations != 2 || resets_fallen != 2)
                fail($sformatf("frame %0d: %0d falls of RESET and %0d integrations, expected 2 each",
                               frame, resets_fallen, integrations));
            integrations  = 0;
            resets_fallen = 0;
        end
    end

    // integration time, from the fall of RESET to the fall of INTEGRATE
    realtime reset_fell = -1.0;

    always @(negedge reset) if (checking) begin
        reset_fell = $realtime;
        resets_fallen++;
    end

    always @(negedge integrate) if (checking) begin
        integration_checks++;
        integrations++;
        if (reset_fell < 0.0)
            fail($sformatf("frame %0d: INTEGRATE fell with no fall of RESET before it", frame));
        else if ($realtime - reset_fell > T_INT_NS + 0.001 || $realtime - reset_fell < T_INT_NS - 0.001)
            fail($sformatf("frame %0d: integration lasted %0.3f ns, expected %0.3f ns",
                           frame, $realtime - reset_fell, T_INT_NS));
        reset_fell = -1.0;
    end

    // frame lines move only on clk edges inside a frame
    always @(axis or integrate or reset or sample_h or sample_v or strobe) if (checking) begin
        move_checks++;
        if ($realtime < start_time || $realtime > end_time)
            fail($sformatf("a frame line moved outside the cycles of frame %0d", frame));
        else if ($realtime != last_edge)
            fail($sformatf("frame %0d: a frame line moved away from a clk edge", frame));
    end

    // stimulus
    task automatic set_light(input int pattern, input real dim);
        real bright;
        bright    = BRIGHT_RATIO * dim;
        iph       = dim;
        iph_left  = dim;
        iph_right = dim;
        iph_up    = dim;
        iph_down  = dim;
        case (pattern)
            0: begin frame_name = "horizontal_alone";   iph_right = bright;                    frame_bit = 1'b0; end
            1: begin frame_name = "both_axes";          iph_right = bright; iph_up = bright;   frame_bit = 1'b1; end
            2: begin frame_name = "vertical_alone";     iph_up = bright;                       frame_bit = 1'b0; end
            3: begin frame_name = "both_axes_reversed"; iph_left = bright; iph_down = bright;  frame_bit = 1'b1; end
            4: begin frame_name = "uniform";                                                   frame_bit = 1'b0; end
            default: begin frame_name = "opposite_signs"; iph_right = bright; iph_down = bright; frame_bit = 1'b1; end
        endcase
    endtask

    // SHUTTER rises mid-cycle, so the frame starts at a known edge
    task automatic run_frame(input int pattern, input real dim);
        @(posedge clk);
        set_light(pattern, dim);
        #(0.3 * PERIOD_NS);
        frame++;
        start_edge = edges + LATENCY_EDGES;
        start_time = last_edge + LATENCY_EDGES * PERIOD_NS;
        end_time   = start_time + CYCLES * PERIOD_NS;
        shutter    = 1'b1;
        repeat (2) @(posedge clk);
        #(0.3 * PERIOD_NS);
        shutter = 1'b0;
        repeat (FRAME_SPACING - 2) @(posedge clk);
    endtask

    // CLEAR by two cycles of rst_n low between frames
    task automatic pulse_reset;
        @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n         = 1'b1;
        release_edge = edges;
        repeat (3) @(posedge clk);
    endtask

    real currents[CURRENTS] = '{100.0e-12, 1.0e-9, 2.5e-9};

    initial begin
        // power-up in reset
        shutter <= 1'b0;
        rst_n   <= 1'b0;
        set_light(4, currents[0]);
        #1 checking = 1'b1;
        repeat (2) @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n         = 1'b1;
        release_edge = edges;
        repeat (3) @(posedge clk);

        for (int current = 0; current < CURRENTS; current++) begin
            for (int pattern = 0; pattern < PATTERNS; pattern++)
                run_frame(pattern, currents[current]);
            pulse_reset;
        end

        // every frame ran its checks
        if (frame + 1 != CURRENTS * PATTERNS)
            fail($sformatf("%0d frames ran, expected %0d", frame + 1, CURRENTS * PATTERNS));

        checking = 1'b0;
        checks = table_checks + integration_checks + sal_checks + clear_checks + move_checks;
        $display("table checks %0d, integration checks %0d, SAL checks %0d, CLEAR checks %0d, move checks %0d",
                 table_checks, integration_checks, sal_checks, clear_checks, move_checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
