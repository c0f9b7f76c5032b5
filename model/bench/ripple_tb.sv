`timescale 1ns / 1ps

// The model's held gradient under a 1 MHz sine on VDD, one frame for each
// phase of the sine against the frame (+ripple=PEAK in volts, +phases=N), each
// printed against the same frame without the sine, under uniform light at 1 nA.
module ripple_tb;

    real iph, pr_left, pr_right, pr_up, pr_down, pr, int_v, grad_h, grad_v;
    real vdd, vdd_nominal, vmid, vth, peak, phase;
    real quiet_h, quiet_v;
    logic clk, shutter, rst_n;
    logic axis, integrate, reset, sample_h, sample_v, strobe, clear, sal;
    int   phases, index;

    bobgrad_sequencer sequencer (
        .clk(clk), .shutter(shutter), .rst_n(rst_n),
        .axis(axis), .integrate(integrate), .reset(reset), .sample_h(sample_h),
        .sample_v(sample_v), .strobe(strobe), .clear(clear)
    );

    bobgrad_receptor_model left_receptor  (.iph(iph), .pr(pr_left));
    bobgrad_receptor_model right_receptor (.iph(iph), .pr(pr_right));
    bobgrad_receptor_model up_receptor    (.iph(iph), .pr(pr_up));
    bobgrad_receptor_model down_receptor  (.iph(iph), .pr(pr_down));

    bobgrad_model pixel (
        .iph(iph), .pr_left(pr_left), .pr_right(pr_right), .pr_up(pr_up), .pr_down(pr_down),
        .vdd(vdd), .vmid(vmid), .vth(vth),
        .axis(axis), .integrate(integrate), .reset(reset), .sample_h(sample_h),
        .sample_v(sample_v), .strobe(strobe), .clear(clear),
        .trim_h(5'b00000), .trim_v(5'b00000),
        .pr(pr), .int_v(int_v), .grad_h(grad_h), .grad_v(grad_v), .sal(sal)
    );

    initial clk = 1'b0;
    always #500 clk = ~clk;

    // supply sine, stepped every 5 ns
    real amplitude;
    always begin
        vdd = vdd_nominal + amplitude * $sin(2.0 * 3.14159265358979 * ($realtime * 1.0e-3 + phase));
        #5;
    end

    task automatic frame_at(input real turns, input real level, output real held_h, output real held_v);
        phase     = turns;
        amplitude = level;
        #10000 shutter = 1'b1;
        #2000 shutter = 1'b0;
        @(posedge strobe);
        held_h = grad_h - vmid;
        held_v = grad_v - vmid;
    endtask

    real shifted_h, shifted_v;

    initial begin
        iph         = 1.0e-9;
        shutter     = 1'b0;
        rst_n       = 1'b0;
        phase       = 0.0;
        amplitude   = 0.0;
        vdd_nominal = bobgrad_model_parameters::get("vdd_v");
        vmid        = bobgrad_model_parameters::get("vmid_v");
        vth         = vmid + 0.1;
        if (!$value$plusargs("ripple=%f", peak)) $fatal(1, "no +ripple=PEAK");
        if (!$value$plusargs("phases=%d", phases) || phases < 1) $fatal(1, "no +phases=N");

        #3000 rst_n = 1'b1;
        frame_at(0.0, 0.0, quiet_h, quiet_v);
        for (index = 0; index < phases; index = index + 1) begin
            frame_at(1.0 * index / phases, peak, shifted_h, shifted_v);
            $display("phase %0d turns %.6f shift_h %.6e shift_v %.6e", index, 1.0 * index / phases,
                     shifted_h - quiet_h, shifted_v - quiet_v);
        end
        $display("phases %0d", phases);
        $finish;
    end

endmodule
