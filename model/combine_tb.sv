`timescale 1ps / 1fs

// Combine stimulus of the transistor decks on the slice model; writes out_p and out_n around 0.9 V
module combine_tb;
    localparam real PI = 3.141592653589793;
    localparam real CARRIER_HZ = 1e9;
    localparam real INPUT_STEP_PS = 1.0;
    localparam real OUTPUT_STEP_PS = 25.0;

    real rfa = 0.0;
    real rfb = 0.0;
    real out;
    logic clk_i = 1'b1;
    logic [3:0] code_a;
    logic [3:0] code_b;
    logic cnt_rst_n = 1'b0;

    integer code_a_value = 0;
    integer code_b_value = 12;
    integer on_a = 1;
    integer on_b = 1;
    real skew_ps = 3000.0;
    real tone_v = 10e-3;
    real offset_hz = 10e6;
    real stop_ns = 120.0;
    string output_path = "model_out.txt";
    integer handle;

    delay_slice_model dut (
        .rfa(rfa), .rfb(rfb), .clk_i(clk_i), .code_a(code_a), .code_b(code_b),
        .bias_en(1'b1), .clk_en(1'b1), .cnt_rst_n(cnt_rst_n), .out_en(1'b1), .out(out));

    // Clock edges at whole ns, as the decks' clk_ip crosses mid-rail
    always #(500.0) clk_i = !clk_i;

    // Antennas, 10 mV per side, so 20 mV differential, B delayed by the skew
    always #(INPUT_STEP_PS) begin
        real seconds;
        seconds = $realtime * 1e-12;
        rfa = on_a * 2.0 * tone_v * $sin(2.0 * PI * (CARRIER_HZ + offset_hz) * seconds);
        rfb = on_b * 2.0 * tone_v * $sin(2.0 * PI * (CARRIER_HZ + offset_hz) * (seconds - skew_ps * 1e-12));
    end

    initial begin
        void'($value$plusargs("code_a=%d", code_a_value));
        void'($value$plusargs("code_b=%d", code_b_value));
        void'($value$plusargs("on_a=%d", on_a));
        void'($value$plusargs("on_b=%d", on_b));
        void'($value$plusargs("skew_ps=%f", skew_ps));
        void'($value$plusargs("offset_hz=%f", offset_hz));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("output=%s", output_path));
        code_a = code_a_value;
        code_b = code_b_value;
        handle = $fopen(output_path, "w");
        if (handle == 0) begin
            $display("combine_tb: cannot write %s", output_path);
            $fatal(1);
        end
        $fdisplay(handle, "time v(out_p) v(out_n)");
        #(3000.0) cnt_rst_n = 1'b1;
    end

    initial begin
        #(0.5);
        while ($realtime < stop_ns * 1000.0 + OUTPUT_STEP_PS) begin
            $fdisplay(handle, "%.6e %.9f %.9f", $realtime * 1e-12, 0.9 + out / 2.0, 0.9 - out / 2.0);
            #(OUTPUT_STEP_PS);
        end
        $fclose(handle);
        $finish;
    end
endmodule
