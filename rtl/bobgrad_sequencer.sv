`timescale 1ns / 1ps

// The sequencer drives the control lines of the bobgrad pixel array through
// one frame of 17 clk cycles for each rising edge of shutter, which a
// two-flop synchroniser brings into the clk domain first. A cycle counter
// decodes the frame table into flops, so every line moves on a clk edge and
// the integration lasts exactly four periods. While rst_n is low the lines
// rest at idle with clear high, which keeps the salient latches defined.
module bobgrad_sequencer (
    input  logic clk,
    input  logic shutter,
    input  logic rst_n,
    output logic axis,
    output logic integrate,
    output logic reset,
    output logic sample_h,
    output logic sample_v,
    output logic strobe,
    output logic clear
);

    localparam logic [4:0] LAST_CYCLE = 5'd16;

    logic [2:0] shutter_sync;
    logic       running;
    logic [4:0] cycle;
    logic       start;
    logic       next_running;
    logic [4:0] next_cycle;

    // shutter synchroniser and edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) shutter_sync <= 3'b000;
        else        shutter_sync <= {shutter_sync[1:0], shutter};
    end

    assign start = shutter_sync[1] && !shutter_sync[2];

    // frame counter
    always_comb begin
        next_running = running;
        next_cycle   = cycle;
        if (running) begin
            if (cycle == LAST_CYCLE) begin
                next_running = 1'b0;
                next_cycle   = 5'd0;
            end else begin
                next_cycle = cycle + 5'd1;
            end
        end else if (start) begin
            next_running = 1'b1;
            next_cycle   = 5'd0;
        end
    end

    // registered frame table
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            cycle     <= 5'd0;
            axis      <= 1'b0;
            integrate <= 1'b0;
            reset     <= 1'b0;
            sample_h  <= 1'b0;
            sample_v  <= 1'b0;
            strobe    <= 1'b0;
            clear     <= 1'b1;
        end else begin
            running   <= next_running;
            cycle     <= next_cycle;
            clear     <= 1'b0;
            axis      <= next_running && next_cycle >= 5'd8;
            integrate <= next_running && (next_cycle <= 5'd5
                                          || (next_cycle >= 5'd8 && next_cycle <= 5'd13));
            reset     <= next_running && (next_cycle <= 5'd1
                                          || next_cycle == 5'd8 || next_cycle == 5'd9);
            sample_h  <= next_running && next_cycle <= 5'd6;
            sample_v  <= next_running && next_cycle >= 5'd8 && next_cycle <= 5'd14;
            strobe    <= next_running && next_cycle == LAST_CYCLE;
        end
    end

endmodule
