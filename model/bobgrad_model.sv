`timescale 1ns / 1ps

// Real-number model of one bobgrad pixel. The difference circuit integrates
// tanh(kappa dPR / 2 U_T) onto C_int for as long as the control lines leave
// RESET low and INTEGRATE high, each sample-and-hold tracks INT while its SAMPLE
// line is high and keeps it with a pedestal, droop and supply feedthrough, and
// STROBE latches the window decision on both held gradients. Every figure comes
// from +model_parameters, which the model bench writes from the block runs.
module bobgrad_model (
    input  real  iph,
    input  real  pr_left,
    input  real  pr_right,
    input  real  pr_up,
    input  real  pr_down,
    input  real  vdd,
    input  real  vmid,
    input  real  vth,
    input  logic axis,
    input  logic integrate,
    input  logic reset,
    input  logic sample_h,
    input  logic sample_v,
    input  logic strobe,
    input  logic clear,
    input  logic [4:0] trim_h,
    input  logic [4:0] trim_v,
    output real  pr,
    output real  int_v,
    output real  grad_h,
    output real  grad_v,
    output logic sal
);

    // figures of the corner
    real v0_h, v0_v;
    real int_rate, kappa, thermal_voltage, trim_step;
    real pedestal_h, pedestal_v, hold_gain, droop;
    real ripple_sampling, ripple_delay, ripple_holding, vdd_nominal;
    real edge_hh, edge_hl, edge_vh, edge_vl;

    initial begin
        v0_h            = bobgrad_model_parameters::get("v0_h_v");
        v0_v            = bobgrad_model_parameters::get("v0_v_v");
        int_rate        = bobgrad_model_parameters::get("int_rate_v_per_s");
        kappa           = bobgrad_model_parameters::get("kappa");
        thermal_voltage = bobgrad_model_parameters::get("ut_v");
        trim_step       = bobgrad_model_parameters::get("trim_step_v");
        pedestal_h      = bobgrad_model_parameters::get("pedestal_h_v");
        pedestal_v      = bobgrad_model_parameters::get("pedestal_v_v");
        hold_gain       = bobgrad_model_parameters::get("hold_gain");
        droop           = bobgrad_model_parameters::get("droop_v_per_s");
        ripple_sampling = bobgrad_model_parameters::get("ripple_sampling");
        ripple_delay    = bobgrad_model_parameters::get("ripple_delay_s");
        ripple_holding  = bobgrad_model_parameters::get("ripple_holding");
        vdd_nominal     = bobgrad_model_parameters::get("vdd_v");
        edge_hh         = bobgrad_model_parameters::get("edge_hh_v");
        edge_hl         = bobgrad_model_parameters::get("edge_hl_v");
        edge_vh         = bobgrad_model_parameters::get("edge_vh_v");
        edge_vl         = bobgrad_model_parameters::get("edge_vl_v");
    end

    bobgrad_receptor_model receptor (.iph(iph), .pr(pr));

    function automatic real trim_offset(input logic [4:0] code);
        trim_offset = (code[4] ? -1.0 : 1.0) * code[3:0] * trim_step;
    endfunction

    // difference circuit
    // INT starts from VMID + V_0 of the pair that RESET released and ramps at the
    // tanh current while INTEGRATE stays high.
    real  int_start;
    real  int_slope;
    realtime started;
    logic ramping;

    always @(posedge reset) ramping = 1'b0;

    always @(negedge reset) begin
        if (axis) begin
            int_start = vmid + v0_v;
            int_slope = int_rate * $tanh(kappa * (pr_up - pr_down + trim_offset(trim_v))
                                         / (2.0 * thermal_voltage));
        end else begin
            int_start = vmid + v0_h;
            int_slope = int_rate * $tanh(kappa * (pr_right - pr_left + trim_offset(trim_h))
                                         / (2.0 * thermal_voltage));
        end
        started = $realtime;
        ramping = integrate;
    end

    always @(negedge integrate) begin
        if (ramping) int_start = int_start + int_slope * ($realtime - started) * 1.0e-9;
        ramping = 1'b0;
    end

    // supply seen by a sampling hold node, late by the phase of its transfer
    real vdd_late;
    initial #0.001 vdd_late = vdd;
    always @(vdd) vdd_late <= #(ripple_delay * 1.0e9) vdd;

    // sample-and-holds
    real held_h, held_v;
    realtime held_h_at, held_v_at;

    function automatic real tracked(input real pedestal);
        tracked = vmid + pedestal + hold_gain * (int_v - vmid)
                  + ripple_sampling * (vdd_late - vdd_nominal);
    endfunction

    always @(negedge sample_h) begin
        held_h    = tracked(pedestal_h);
        held_h_at = $realtime;
    end

    always @(negedge sample_v) begin
        held_v    = tracked(pedestal_v);
        held_v_at = $realtime;
    end

    // outputs, refreshed every nanosecond
    initial begin
        int_start = 0.0;
        int_slope = 0.0;
        ramping   = 1'b0;
        held_h    = 0.0;
        held_v    = 0.0;
        held_h_at = 0;
        held_v_at = 0;
    end

    always begin
        if (reset)
            int_v = vmid + (axis ? v0_v : v0_h);
        else if (ramping)
            int_v = int_start + int_slope * ($realtime - started) * 1.0e-9;
        else
            int_v = int_start;

        grad_h = sample_h ? tracked(pedestal_h)
                          : held_h + droop * ($realtime - held_h_at) * 1.0e-9
                            + ripple_holding * (vdd - vdd_nominal);
        grad_v = sample_v ? tracked(pedestal_v)
                          : held_v + droop * ($realtime - held_v_at) * 1.0e-9
                            + ripple_holding * (vdd - vdd_nominal);
        #1;
    end

    // window decision at STROBE
    // Each edge is the threshold plus the offset that its comparator shows,
    // referred to GRAD; the lower edges mirror the threshold about VMID.
    always @(posedge strobe or posedge clear) begin
        if (clear)
            sal <= 1'b0;
        else
            sal <= ((grad_h - vmid > vth - vmid + edge_hh) || (vmid - grad_h > vth - vmid + edge_hl))
                && ((grad_v - vmid > vth - vmid + edge_vh) || (vmid - grad_v > vth - vmid + edge_vl));
    end

endmodule
