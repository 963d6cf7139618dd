// Wake-up sequencer of the delay slice, on the 125 MHz control clock.
// A synchronised wake request enables the bias and the clock gates with the counter held in
// reset, releases the counter after N_BIAS cycles and the output after N_SETTLE more. Dropping
// wake, or asserting rst_n, steps back to power-down in the reverse order, one output a cycle.
// The outputs are bits of the state register, so they never glitch.

module sequencer #(
    parameter int N_BIAS   = 5,
    parameter int N_SETTLE = 3
) (
    input  logic clk_ctl,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic clk_en,
    output logic cnt_rst_n,
    output logic out_en,
    output logic ready
);

    // State bits: {bias and clock enable, counter released, output enabled, stepping down}
    typedef enum logic [3:0] {
        OFF    = 4'b0000,
        BIAS   = 4'b1000,
        SETTLE = 4'b1100,
        ON     = 4'b1110,
        HOLD   = 4'b1101,
        STOP   = 4'b1001
    } state_t;

    localparam int COUNT_BITS = $clog2(N_BIAS > N_SETTLE ? N_BIAS : N_SETTLE) + 1;

    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] next_count;

    // Wake synchroniser
    logic wake_meta;
    logic wake_sync;

    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // Reset request, asserted at once and released on the clock
    logic reset_meta;
    logic reset_request;

    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta    <= 1'b1;
            reset_request <= 1'b1;
        end else begin
            reset_meta    <= 1'b0;
            reset_request <= reset_meta;
        end
    end

    // Next state
    // Reset is taken through the same steps as a dropped wake instead of clearing the state at
    // once, so that out_en always falls before cnt_rst_n and cnt_rst_n before bias_en. An
    // unknown or illegal state goes to OFF.
    always_comb begin
        next_state = state;
        next_count = '0;

        if (reset_request) begin
            case (state)
                SETTLE:  next_state = STOP;
                ON:      next_state = HOLD;
                HOLD:    next_state = STOP;
                default: next_state = OFF;
            endcase
        end else begin
            case (state)
                OFF:
                    if (wake_sync) next_state = BIAS;

                BIAS:
                    if (!wake_sync) begin
                        next_state = OFF;
                    end else if (count == COUNT_BITS'(N_BIAS - 1)) begin
                        next_state = SETTLE;
                    end else begin
                        next_count = count + 1'b1;
                    end

                SETTLE:
                    if (!wake_sync) begin
                        next_state = STOP;
                    end else if (count == COUNT_BITS'(N_SETTLE - 1)) begin
                        next_state = ON;
                    end else begin
                        next_count = count + 1'b1;
                    end

                ON:
                    if (!wake_sync) next_state = HOLD;

                // A request during the step down restarts from STOP, where the counter is
                // already in reset, so the codes are captured again.
                HOLD:
                    next_state = STOP;

                STOP:
                    if (wake_sync) begin
                        next_state = BIAS;
                    end else begin
                        next_state = OFF;
                    end

                default:
                    next_state = OFF;
            endcase
        end
    end

    always_ff @(posedge clk_ctl) begin
        state <= next_state;
        count <= next_count;
    end

    assign bias_en   = state[3];
    assign clk_en    = state[3];
    assign cnt_rst_n = state[2];
    assign out_en    = state[1];
    assign ready     = state[1];

endmodule
