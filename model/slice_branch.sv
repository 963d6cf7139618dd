`timescale 1ps / 1fs

// One polyphase branch of the sampler: both antennas' hold capacitors and the branch's C_R
module slice_branch #(
    parameter real MAX_STEP_PS = 10.0,
    parameter real WIDTH_AP_PS = 250.0,
    parameter real WIDTH_AN_PS = 250.0,
    parameter real WIDTH_BP_PS = 250.0,
    parameter real WIDTH_BN_PS = 250.0
) (
    input  real  rfa,
    input  real  rfb,
    input  logic lo_ap,
    input  logic lo_an,
    input  logic lo_bp,
    input  logic lo_bn,
    input  logic rs,
    input  logic clear,
    output real  res
);
`include "model_params.svh"

    real hold_a = 0.0;
    real hold_b = 0.0;
    real res_state = 0.0;

    assign res = res_state;

    // Mixer onto C_H: while its switch is on, the hold voltage relaxes towards the commutated
    // antenna voltage with the time constant of the 50 ohm source, the switch and C_H.
    task automatic track(input bit antenna_b, input real polarity, input real width);
        integer steps;
        real step;
        real decay;
        real drive;
        steps = $rtoi($ceil(width / MAX_STEP_PS));
        step = width / steps;
        decay = $exp(-step / MIXER_TAU_PS);
        repeat (steps) begin
            #(step / 2.0);
            drive = polarity * (antenna_b ? rfb : rfa);
            #(step / 2.0);
            if (clear) begin
                hold_a = 0.0;
                hold_b = 0.0;
            end else if (antenna_b)
                hold_b = drive + (hold_b - drive) * decay;
            else
                hold_a = drive + (hold_a - drive) * decay;
        end
    endtask

    always @(posedge lo_ap) track(1'b0, 1.0, WIDTH_AP_PS);
    always @(posedge lo_an) track(1'b0, -1.0, WIDTH_AN_PS);
    always @(posedge lo_bp) track(1'b1, 1.0, WIDTH_BP_PS);
    always @(posedge lo_bn) track(1'b1, -1.0, WIDTH_BN_PS);

    // Resample: both hold capacitors share their charge with C_R, which keeps MEMORY of its
    // last value, and the hold capacitors are left at the shared voltage
    always @(posedge rs) begin
        res_state = (1.0 - MEMORY) / 2.0 * (hold_a + hold_b) + MEMORY * res_state;
        hold_a = res_state;
        hold_b = res_state;
    end

    always @(posedge clear) begin
        hold_a = 0.0;
        hold_b = 0.0;
        res_state = 0.0;
    end
endmodule
