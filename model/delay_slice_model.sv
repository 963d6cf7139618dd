`timescale 1ps / 1fs

// Real-number model of the JulDelaySampler slice, with its parameters from block runs at one
// corner (model_params.svh). Each clk_i rising edge starts a carrier cycle; in cycle k of the
// four-cycle frame we fire branch k's antenna pulses at their code's quarter and the resample of
// the branch three cycles behind, each at the start and width that the LO generator gave at that
// corner. The branches integrate the antennas onto their hold capacitors and share the charge
// onto C_R, and the summing amplifier adds the four C_R voltages through its poles.
module delay_slice_model #(
    // Longest integration step. 10 ps keeps the midpoint rule within 2e-4 of the exact mixer
    // response at fc, and 25 ps moves the combining gain by about 0.03 dB.
    parameter real STEP_PS = 10.0
) (
    input  real        rfa,
    input  real        rfb,
    input  logic       clk_i,
    input  logic [3:0] code_a,
    input  logic [3:0] code_b,
    input  logic       bias_en,
    input  logic       clk_en,
    input  logic       cnt_rst_n,
    input  logic       out_en,
    output real        out
);
`include "model_params.svh"

    localparam real PERIOD_PS = 1000.0;
    localparam real FRAME_PS = 4.0 * PERIOD_PS;

    logic [3:0] held_a = 4'd0;
    logic [3:0] held_b = 4'd0;
    logic       running = 1'b0;
    integer     cycle = 0;

    logic [3:0] lo_ap = 4'b0;
    logic [3:0] lo_an = 4'b0;
    logic [3:0] lo_bp = 4'b0;
    logic [3:0] lo_bn = 4'b0;
    logic [3:0] rs = 4'b0;
    real        res [0:3];

    wire enabled = bias_en && clk_en && cnt_rst_n;
    wire clear = !(bias_en && cnt_rst_n);

    // Code capture and clamp
    function automatic logic [3:0] clamped(input logic [3:0] code);
        return (code > 4'd12) ? 4'd12 : code;
    endfunction

    always_latch
        if (!cnt_rst_n) begin
            held_a = clamped(code_a);
            held_b = clamped(code_b);
        end

    // Pulse tables
    function automatic real pulse_delay(input integer kind, input integer branch);
        case (kind * 4 + branch)
            0:  return DELAY_AP0_PS;
            1:  return DELAY_AP1_PS;
            2:  return DELAY_AP2_PS;
            3:  return DELAY_AP3_PS;
            4:  return DELAY_AN0_PS;
            5:  return DELAY_AN1_PS;
            6:  return DELAY_AN2_PS;
            7:  return DELAY_AN3_PS;
            8:  return DELAY_BP0_PS;
            9:  return DELAY_BP1_PS;
            10: return DELAY_BP2_PS;
            11: return DELAY_BP3_PS;
            12: return DELAY_BN0_PS;
            13: return DELAY_BN1_PS;
            14: return DELAY_BN2_PS;
            15: return DELAY_BN3_PS;
            16: return DELAY_RS0_PS;
            17: return DELAY_RS1_PS;
            18: return DELAY_RS2_PS;
            default: return DELAY_RS3_PS;
        endcase
    endfunction

    function automatic real pulse_width(input integer kind, input integer branch);
        case (kind * 4 + branch)
            0:  return WIDTH_AP0_PS;
            1:  return WIDTH_AP1_PS;
            2:  return WIDTH_AP2_PS;
            3:  return WIDTH_AP3_PS;
            4:  return WIDTH_AN0_PS;
            5:  return WIDTH_AN1_PS;
            6:  return WIDTH_AN2_PS;
            7:  return WIDTH_AN3_PS;
            8:  return WIDTH_BP0_PS;
            9:  return WIDTH_BP1_PS;
            10: return WIDTH_BP2_PS;
            11: return WIDTH_BP3_PS;
            12: return WIDTH_BN0_PS;
            13: return WIDTH_BN1_PS;
            14: return WIDTH_BN2_PS;
            15: return WIDTH_BN3_PS;
            16: return WIDTH_RS0_PS;
            17: return WIDTH_RS1_PS;
            18: return WIDTH_RS2_PS;
            default: return WIDTH_RS3_PS;
        endcase
    endfunction

    // Start of a pulse in the frame, ps: kinds 0 to 4 are ap, an, bp, bn and rs
    function automatic real pulse_start(input integer kind, input integer branch);
        real quarters;
        real start;
        case (kind)
            0: quarters = 4 * branch + held_a;
            1: quarters = 4 * branch + held_a + 2;
            2: quarters = 4 * branch + held_b;
            3: quarters = 4 * branch + held_b + 2;
            default: quarters = 4 * branch + 15;
        endcase
        start = quarters * PERIOD_PS / 4.0 + pulse_delay(kind, branch);
        while (start >= FRAME_PS) start = start - FRAME_PS;
        while (start < 0.0) start = start + FRAME_PS;
        return start;
    endfunction

    task automatic fire(input integer kind, input integer branch, input real wait_ps);
        real width;
        width = pulse_width(kind, branch);
        case (kind)
            0: begin lo_ap[branch] <= #(wait_ps) 1'b1; lo_ap[branch] <= #(wait_ps + width) 1'b0; end
            1: begin lo_an[branch] <= #(wait_ps) 1'b1; lo_an[branch] <= #(wait_ps + width) 1'b0; end
            2: begin lo_bp[branch] <= #(wait_ps) 1'b1; lo_bp[branch] <= #(wait_ps + width) 1'b0; end
            3: begin lo_bn[branch] <= #(wait_ps) 1'b1; lo_bn[branch] <= #(wait_ps + width) 1'b0; end
            default: begin rs[branch] <= #(wait_ps) 1'b1; rs[branch] <= #(wait_ps + width) 1'b0; end
        endcase
    endtask

    // Frame counter, and the pulses that start in this cycle
    always @(posedge clk_i) begin
        if (!enabled) begin
            running = 1'b0;
            cycle = 0;
        end else begin
            cycle = running ? (cycle + 1) % 4 : 0;
            running = 1'b1;
            for (integer kind = 0; kind < 5; kind++)
                for (integer branch = 0; branch < 4; branch++) begin
                    real start;
                    start = pulse_start(kind, branch);
                    if (start >= cycle * PERIOD_PS && start < (cycle + 1) * PERIOD_PS)
                        fire(kind, branch, start - cycle * PERIOD_PS);
                end
        end
    end

    // Branches
    slice_branch #(.MAX_STEP_PS(STEP_PS), .WIDTH_AP_PS(WIDTH_AP0_PS), .WIDTH_AN_PS(WIDTH_AN0_PS),
                   .WIDTH_BP_PS(WIDTH_BP0_PS), .WIDTH_BN_PS(WIDTH_BN0_PS)) branch0 (
        .rfa(rfa), .rfb(rfb), .lo_ap(lo_ap[0]), .lo_an(lo_an[0]), .lo_bp(lo_bp[0]), .lo_bn(lo_bn[0]),
        .rs(rs[0]), .clear(clear), .res(res[0]));
    slice_branch #(.MAX_STEP_PS(STEP_PS), .WIDTH_AP_PS(WIDTH_AP1_PS), .WIDTH_AN_PS(WIDTH_AN1_PS),
                   .WIDTH_BP_PS(WIDTH_BP1_PS), .WIDTH_BN_PS(WIDTH_BN1_PS)) branch1 (
        .rfa(rfa), .rfb(rfb), .lo_ap(lo_ap[1]), .lo_an(lo_an[1]), .lo_bp(lo_bp[1]), .lo_bn(lo_bn[1]),
        .rs(rs[1]), .clear(clear), .res(res[1]));
    slice_branch #(.MAX_STEP_PS(STEP_PS), .WIDTH_AP_PS(WIDTH_AP2_PS), .WIDTH_AN_PS(WIDTH_AN2_PS),
                   .WIDTH_BP_PS(WIDTH_BP2_PS), .WIDTH_BN_PS(WIDTH_BN2_PS)) branch2 (
        .rfa(rfa), .rfb(rfb), .lo_ap(lo_ap[2]), .lo_an(lo_an[2]), .lo_bp(lo_bp[2]), .lo_bn(lo_bn[2]),
        .rs(rs[2]), .clear(clear), .res(res[2]));
    slice_branch #(.MAX_STEP_PS(STEP_PS), .WIDTH_AP_PS(WIDTH_AP3_PS), .WIDTH_AN_PS(WIDTH_AN3_PS),
                   .WIDTH_BP_PS(WIDTH_BP3_PS), .WIDTH_BN_PS(WIDTH_BN3_PS)) branch3 (
        .rfa(rfa), .rfb(rfb), .lo_ap(lo_ap[3]), .lo_an(lo_an[3]), .lo_bp(lo_bp[3]), .lo_bn(lo_bn[3]),
        .rs(rs[3]), .clear(clear), .res(res[3]));

    // Summing amplifier
    summing_amp_model #(.UPDATE_PS(STEP_PS)) amplifier (
        .res0(res[0]), .res1(res[1]), .res2(res[2]), .res3(res[3]),
        .clear(clear), .out_en(out_en && bias_en), .out(out));
endmodule
