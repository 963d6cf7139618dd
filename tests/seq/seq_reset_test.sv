// Reset test of the wake-up sequencer: no output may be unknown once reset has been asserted

`timescale 1ns/1ps

module seq_reset_test;

    localparam real CONTROL_PERIOD = 8.0;

    logic clk_ctl = 1'b0;
    always #(CONTROL_PERIOD / 2) clk_ctl = ~clk_ctl;

    // Two sequencers from power-up with their state registers unknown. The first sees rst_n low
    // from the start, the second runs a few cycles with rst_n high and wake unknown first.
    logic [1:0] rst_n;
    logic [1:0] wake;
    logic [4:0] outputs [2];
    logic [1:0] armed = 2'b00;
    int unknown_outputs = 0;
    int samples = 0;

    for (genvar i = 0; i < 2; i++) begin : dut
        sequencer sequencer (
            .clk_ctl(clk_ctl), .rst_n(rst_n[i]), .wake(wake[i]),
            .bias_en(outputs[i][4]), .clk_en(outputs[i][3]), .cnt_rst_n(outputs[i][2]),
            .out_en(outputs[i][1]), .ready(outputs[i][0])
        );

        // Outputs are sampled 1 ns after every rising edge of clk_ctl, starting with the first
        // edge after rst_n falls. The state has no asynchronous reset, so that edge is the
        // first at which the outputs can be known.
        always @(negedge rst_n[i]) armed[i] <= 1'b1;

        always @(posedge clk_ctl) begin
            if (armed[i]) begin
                #1;
                samples++;
                for (int bit_index = 0; bit_index < 5; bit_index++) begin
                    if (outputs[i][bit_index] !== 1'b0 && outputs[i][bit_index] !== 1'b1) begin
                        unknown_outputs++;
                        $display("UNKNOWN at %0.3f ns: sequencer %0d, outputs %b", $realtime, i,
                                 outputs[i]);
                    end
                end
            end
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk_ctl);
    endtask

    initial begin
        rst_n = 2'bx0;
        wake = 2'bxx;

        // Power-up, then reset asserted with the clock running
        cycles(3);
        rst_n[1] = 1'b1;
        cycles(3);
        rst_n[1] = 1'b0;
        cycles(4);
        wake = 2'b00;
        rst_n = 2'b11;
        cycles(3);

        // Wake up, reset while ready, wake again and release
        wake = 2'b11;
        cycles(14);
        rst_n = 2'b00;
        cycles(2);
        rst_n = 2'b11;
        cycles(14);
        wake = 2'b00;
        cycles(6);

        // Reset asserted and released between clock edges, wake toggling
        for (int step = 0; step < 24; step++) begin
            wake = {step[1], step[2]};
            rst_n = (step % 5 == 3) ? 2'b00 : 2'b11;
            #(CONTROL_PERIOD * 0.3);
            rst_n = 2'b11;
            cycles(1);
        end
        cycles(8);

        if (armed !== 2'b11 || samples < 100) begin
            $display("only %0d samples taken, reset reached sequencers %b", samples, armed);
            $fatal(1, "the reset test did not run as planned");
        end
        $display("samples taken: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "the reset test did not reach its end");
    end

endmodule
