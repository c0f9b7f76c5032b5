`timescale 1ns / 1ps

// Logarithmic photoreceptor in its steady state. PR follows the log of the
// photocurrent plus the photodiode's dark current; its settling is not modelled.
module bobgrad_receptor_model (
    input  real iph,
    output real pr
);

    real pr_at_1na;
    real slope;
    real dark;

    initial begin
        pr_at_1na = bobgrad_model_parameters::get("pr_at_1na_v");
        slope     = bobgrad_model_parameters::get("pr_slope_v");
        dark      = bobgrad_model_parameters::get("dark_a");
    end

    always @* pr = pr_at_1na + slope * $ln((iph + dark) / 1.0e-9);

endmodule
