`timescale 1ps / 1fs

// Eight-element half-wavelength array on four slice models, steered to 30 degrees, swept in angle
module array_tb;
`include "model_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real CARRIER_HZ = 1e9;
    localparam integer ELEMENTS = 8;
    localparam real INPUT_STEP_PS = 5.0;
    localparam real SAMPLE_STEP_PS = 25.0;

    real offset_hz = 10e6;
    real start_deg = -90.0;
    real stop_deg = 90.0;
    real step_deg = 2.0;
    real settle_ns = 30.0;
    real window_ns = 100.0;
    real tau_highpass_ps;
    real tone_v = 10e-3;
    string output_path = "pattern.txt";

    real arrival_deg = 0.0;
    real element [0:ELEMENTS-1];
    real sliced [0:3];
    real out;
    logic clk_i = 1'b1;
    logic cnt_rst_n = 1'b0;

    // Each slice takes two adjacent elements; element n is delayed by n quarter cycles
    for (genvar slice = 0; slice < 4; slice++) begin : slices
        delay_slice_model #(.STEP_PS(25.0)) dut (
            .rfa(element[2 * slice]), .rfb(element[2 * slice + 1]), .clk_i(clk_i),
            .code_a(4'(2 * slice)), .code_b(4'(2 * slice + 1)),
            .bias_en(1'b1), .clk_en(1'b1), .cnt_rst_n(cnt_rst_n), .out_en(1'b1), .out(sliced[slice]));
    end

    assign out = sliced[0] + sliced[1] + sliced[2] + sliced[3];

    always #(500.0) clk_i = !clk_i;

    // A plane wave from arrival_deg reaches element n later by n sin(angle) half-wavelengths,
    // so element n lags by n sin(angle) / (2 fc), envelope and carrier alike
    always #(INPUT_STEP_PS) begin
        real seconds;
        seconds = $realtime * 1e-12;
        for (integer n = 0; n < ELEMENTS; n++)
            element[n] = 2.0 * tone_v * $sin(2.0 * PI * (CARRIER_HZ + offset_hz)
                * (seconds - n * $sin(arrival_deg * PI / 180.0) / (2.0 * CARRIER_HZ)));
    end

    // Determinant of a 3 x 3 matrix given by rows
    function automatic real determinant(input real a11, a12, a13, a21, a22, a23, a31, a32, a33);
        return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
    endfunction

    initial begin
        integer handle;
        real basis [0:2];
        real normal [0:2][0:2];
        real right [0:2];
        real whole;
        real cosine;
        real sine;
        real window_start;
        void'($value$plusargs("offset_hz=%f", offset_hz));
        void'($value$plusargs("start_deg=%f", start_deg));
        void'($value$plusargs("stop_deg=%f", stop_deg));
        void'($value$plusargs("step_deg=%f", step_deg));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("window_ns=%f", window_ns));
        void'($value$plusargs("output=%s", output_path));
        tau_highpass_ps = 1e9 / (2.0 * PI * HIGHPASS_KHZ);
        handle = $fopen(output_path, "w");
        if (handle == 0) begin
            $display("array_tb: cannot write %s", output_path);
            $fatal(1);
        end
        $fdisplay(handle, "angle_deg amplitude_v offset_hz");

        for (arrival_deg = start_deg; arrival_deg <= stop_deg + 1e-9; arrival_deg = arrival_deg + step_deg) begin
            // Every angle starts from reset, so no memory of the last one is carried
            cnt_rst_n = 1'b0;
            #(3000.0);
            cnt_rst_n = 1'b1;
            #(settle_ns * 1000.0);

            // Least-squares tone fit over the window. The DC feedback's own decay after reset is
            // fitted as a third term, since its 0.3 us time constant outlasts any short settling.
            for (integer row = 0; row < 3; row++) begin
                right[row] = 0.0;
                for (integer column = 0; column < 3; column++) normal[row][column] = 0.0;
            end
            window_start = $realtime;
            repeat ($rtoi(window_ns * 1000.0 / SAMPLE_STEP_PS)) begin
                #(SAMPLE_STEP_PS);
                basis[0] = $cos(2.0 * PI * offset_hz * $realtime * 1e-12);
                basis[1] = $sin(2.0 * PI * offset_hz * $realtime * 1e-12);
                basis[2] = $exp(-($realtime - window_start) / tau_highpass_ps);
                for (integer row = 0; row < 3; row++) begin
                    right[row] += basis[row] * out;
                    for (integer column = 0; column < 3; column++)
                        normal[row][column] += basis[row] * basis[column];
                end
            end
            whole = determinant(normal[0][0], normal[0][1], normal[0][2], normal[1][0], normal[1][1], normal[1][2],
                                normal[2][0], normal[2][1], normal[2][2]);
            cosine = determinant(right[0], normal[0][1], normal[0][2], right[1], normal[1][1], normal[1][2],
                                 right[2], normal[2][1], normal[2][2]) / whole;
            sine = determinant(normal[0][0], right[0], normal[0][2], normal[1][0], right[1], normal[1][2],
                               normal[2][0], right[2], normal[2][2]) / whole;
            $fdisplay(handle, "%.2f %.9e %.0f", arrival_deg, $sqrt(cosine * cosine + sine * sine), offset_hz);
        end
        $fclose(handle);
        $finish;
    end
endmodule
