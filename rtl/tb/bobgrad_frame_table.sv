`timescale 1ns / 1ps

// frame table of the architecture, kept apart from the RTL's own decode
package bobgrad_frame_table;

    localparam int  CYCLES    = 17;
    localparam real PERIOD_NS = 1000.0;

    // the third rising clk edge after SHUTTER rises starts cycle 0: two
    // synchroniser flops, then the registered decode
    localparam int  LATENCY_EDGES = 3;

    localparam int  AXIS      = 5;
    localparam int  RESET     = 4;
    localparam int  INTEGRATE = 3;
    localparam int  SAMPLE_H  = 2;
    localparam int  SAMPLE_V  = 1;
    localparam int  STROBE    = 0;

    // {AXIS, RESET, INTEGRATE, SAMPLE_H, SAMPLE_V, STROBE} in one cycle
    function automatic logic [5:0] lines(input int cycle);
        case (cycle)
            0, 1:               lines = 6'b011100;
            2, 3, 4, 5:         lines = 6'b001100;
            6:                  lines = 6'b000100;
            7:                  lines = 6'b000000;
            8, 9:               lines = 6'b111010;
            10, 11, 12, 13:     lines = 6'b101010;
            14:                 lines = 6'b100010;
            15:                 lines = 6'b100000;
            16:                 lines = 6'b100001;
            default:            lines = 6'b000000;
        endcase
    endfunction

    function automatic string line_name(input int index);
        case (index)
            AXIS:      line_name = "axis";
            RESET:     line_name = "reset";
            INTEGRATE: line_name = "integrate";
            SAMPLE_H:  line_name = "sample_h";
            SAMPLE_V:  line_name = "sample_v";
            STROBE:    line_name = "strobe";
            default:   line_name = "unknown";
        endcase
    endfunction

endpackage
