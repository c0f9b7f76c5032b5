`timescale 1ns / 1ps

// The model under the sequencer RTL, frame by frame over the photocurrents of a
// pattern file (+patterns=FILE, "left right up down" in amperes a line, own
// photocurrent first on a line of its own). Each held gradient is printed at
// the rise of STROBE.
module agreement_tb;

    real iph, left_iph, right_iph, up_iph, down_iph;
    real pr_left, pr_right, pr_up, pr_down, pr, int_v, grad_h, grad_v;
    real vdd, vmid, vth;
    logic clk, shutter, rst_n;
    logic axis, integrate, reset, sample_h, sample_v, strobe, clear, sal;

    bobgrad_sequencer sequencer (
        .clk(clk), .shutter(shutter), .rst_n(rst_n),
        .axis(axis), .integrate(integrate), .reset(reset), .sample_h(sample_h),
        .sample_v(sample_v), .strobe(strobe), .clear(clear)
    );

    bobgrad_receptor_model left_receptor  (.iph(left_iph),  .pr(pr_left));
    bobgrad_receptor_model right_receptor (.iph(right_iph), .pr(pr_right));
    bobgrad_receptor_model up_receptor    (.iph(up_iph),    .pr(pr_up));
    bobgrad_receptor_model down_receptor  (.iph(down_iph),  .pr(pr_down));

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

    string path;
    int    handle;
    int    frame;
    real   level;

    initial begin
        shutter = 1'b0;
        rst_n   = 1'b0;
        vdd     = bobgrad_model_parameters::get("vdd_v");
        vmid    = bobgrad_model_parameters::get("vmid_v");
        vth     = vmid + 0.1;
        if (!$value$plusargs("patterns=%s", path)) $fatal(1, "no +patterns=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot read %s", path);
        if ($fscanf(handle, "%f\n", level) != 1) $fatal(1, "%s: no own photocurrent", path);
        iph = level;

        #3000 rst_n = 1'b1;
        frame = 0;
        while ($fscanf(handle, "%f %f %f %f\n", left_iph, right_iph, up_iph, down_iph) == 4) begin
            #7000 shutter = 1'b1;
            #2000 shutter = 1'b0;
            @(posedge strobe);
            $display("frame %0d grad_h %.6e grad_v %.6e", frame, grad_h - vmid, grad_v - vmid);
            frame = frame + 1;
        end
        if (!$feof(handle)) $fatal(1, "%s: unreadable line after frame %0d", path, frame);
        $display("frames %0d", frame);
        $finish;
    end

endmodule
