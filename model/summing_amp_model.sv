`timescale 1ps / 1fs

// Source followers, C_S into the summing node, C_F with its DC feedback, and the output pole
module summing_amp_model #(
    parameter real UPDATE_PS = 10.0
) (
    input  real  res0,
    input  real  res1,
    input  real  res2,
    input  real  res3,
    input  logic clear,
    input  logic out_en,
    output real  out
);
`include "model_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real CS_OVER_CF = AMP_GAIN / FOLLOWER_GAIN;
    localparam real TAU_HIGHPASS_PS = 1e9 / (2.0 * PI * HIGHPASS_KHZ);
    localparam real TAU_AMP_PS = 1e6 / (2.0 * PI * AMP_BW_MHZ);
    localparam real TAU_OUTPUT_PS = 1e6 / (2.0 * PI * OUTPUT_POLE_MHZ);

    real summed;
    real held = 0.0;
    real feedback = 0.0;
    real amplified = 0.0;
    real output_node = 0.0;
    realtime last = 0.0;

    // Each C_S moves the summing node by the change of its follower, so the ideal output is
    // C_S/C_F times the followers' sum of the last four branch values
    assign summed = AMP_SIGN * CS_OVER_CF * FOLLOWER_GAIN * (res0 + res1 + res2 + res3);

    assign out = out_en ? output_node : 0.0;

    // Advance the filters to now with the input that was held since the last update
    task automatic advance();
        real elapsed;
        real highpassed;
        real previous;
        elapsed = $realtime - last;
        last = $realtime;
        if (clear) begin
            feedback = 0.0;
            amplified = 0.0;
            output_node = 0.0;
        end else if (elapsed > 0.0) begin
            feedback = held + (feedback - held) * $exp(-elapsed / TAU_HIGHPASS_PS);
            highpassed = held - feedback;
            previous = amplified;
            amplified = highpassed + (amplified - highpassed) * $exp(-elapsed / TAU_AMP_PS);
            output_node = 0.5 * (previous + amplified)
                + (output_node - 0.5 * (previous + amplified)) * $exp(-elapsed / TAU_OUTPUT_PS);
        end
        held = summed;
    endtask

    always #(UPDATE_PS) advance();

    // The staircase steps between updates, so the filters are brought up to date at each step
    always @(summed) advance();
endmodule
