// Self-checking testbench of the wake-up sequencer with the slice model as its load

`timescale 1ns/1ps

module seq_test;

    localparam real CONTROL_PERIOD = 8.0;
    localparam real CARRIER = 1.0e9;
    localparam real OFFSET = 20.0e6;
    localparam real TONE = 0.02;
    localparam real TONE_WINDOW = 100.0;
    localparam real MIN_SWING = 0.01;
    localparam real PI = 3.141592653589793;

    logic clk_ctl = 1'b0;
    logic clk_i = 1'b0;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic bias_en, clk_en, cnt_rst_n, out_en, ready;
    real rfa = 0.0;
    real rfb = 0.0;
    real out;

    int failures = 0;
    int reported = 0;

    // Clocks and antenna tone
    always #(CONTROL_PERIOD / 2) clk_ctl = ~clk_ctl;
    always #0.5 clk_i = ~clk_i;

    always #0.025 begin
        rfa = TONE * $sin(2.0 * PI * (CARRIER + OFFSET) * $realtime * 1.0e-9);
        rfb = rfa;
    end

    sequencer dut (
        .clk_ctl(clk_ctl), .rst_n(rst_n), .wake(wake),
        .bias_en(bias_en), .clk_en(clk_en), .cnt_rst_n(cnt_rst_n), .out_en(out_en), .ready(ready)
    );

    delay_slice_model slice (
        .rfa(rfa), .rfb(rfb), .clk_i(clk_i),
        .code_a(4'd0), .code_b(4'd0),
        .bias_en(bias_en), .clk_en(clk_en), .cnt_rst_n(cnt_rst_n), .out_en(out_en),
        .out(out)
    );

    task automatic fail(input string message);
        failures++;
        if (reported < 40) $display("FAIL at %0.3f ns: %s", $realtime, message);
        reported++;
    endtask

    // Output levels as one letter: 0 off, b bias only, s counter released, r ready
    function automatic string letter();
        case ({bias_en, cnt_rst_n, out_en})
            3'b000:  return "0";
            3'b100:  return "b";
            3'b110:  return "s";
            3'b111:  return "r";
            default: return $sformatf("%b", {bias_en, cnt_rst_n, out_en});
        endcase
    endfunction

    // Outputs that must agree at every sample
    always @(posedge clk_ctl) begin
        #1;
        if (^{bias_en, clk_en, cnt_rst_n, out_en, ready} === 1'bx)
            fail("an output is unknown");
        if (clk_en !== bias_en) fail("clk_en differs from bias_en");
        if (ready !== out_en) fail("ready differs from out_en");
        if ((out_en && !cnt_rst_n) || (cnt_rst_n && !bias_en))
            fail($sformatf("outputs %s break the order bias_en, cnt_rst_n, out_en", letter()));
    end

    // The model must hold its output at 0 while out_en is low
    always @(posedge clk_i) begin
        #0.1;
        if (out_en === 1'b0 && out != 0.0)
            fail($sformatf("model output %g V while out_en is low", out));
    end

    // The model must carry the tone over the first TONE_WINDOW of every ready period long enough
    int tone_windows = 0;

    always @(posedge ready) begin : tone_check
        real low, high;
        realtime start;
        low = 0.0;
        high = 0.0;
        start = $realtime;
        while (ready === 1'b1 && $realtime - start < TONE_WINDOW) begin
            @(posedge clk_i);
            #0.1;
            if (out < low) low = out;
            if (out > high) high = out;
        end
        if (ready === 1'b1) begin
            tone_windows++;
            $display("model output swing after ready at %0.1f ns: %0.2f mV", start, (high - low) * 1.0e3);
            if (high - low < MIN_SWING)
                fail($sformatf("model output swings %g V in the %0.0f ns after ready, under %g V",
                               high - low, TONE_WINDOW, MIN_SWING));
        end
    end

    // One character per control cycle: wake and rst_n are set half a cycle before each rising
    // edge, and the outputs are compared 1 ns after it.
    task automatic run(input string name, input string wake_levels, input string reset_levels,
                       input string expected);
        if (wake_levels.len() != expected.len() || reset_levels.len() != expected.len()) begin
            fail({name, ": the scenario's strings differ in length"});
            return;
        end
        for (int cycle = 0; cycle < expected.len(); cycle++) begin
            @(negedge clk_ctl);
            wake = (wake_levels[cycle] == "1");
            rst_n = (reset_levels[cycle] == "1");
            @(posedge clk_ctl);
            #1;
            if (letter() != expected.substr(cycle, cycle))
                fail($sformatf("%s, cycle %0d: outputs %s, expected %s", name, cycle + 1, letter(),
                               expected.substr(cycle, cycle)));
        end
    endtask

    function automatic string repeat_char(input string character, input int count);
        string result = "";
        for (int i = 0; i < count; i++) result = {result, character};
        return result;
    endfunction

    function automatic string ones(input int count);
        return repeat_char("1", count);
    endfunction

    function automatic string zeros(input int count);
        return repeat_char("0", count);
    endfunction

    // Back to power-down from ready
    task automatic release_wake(input string name);
        run({name, ", then wake released"}, zeros(6), ones(6), "rrsb00");
    endtask

    initial begin
        string wake_up;

        // Two cycles of reset from power-up
        rst_n = 1'b0;
        repeat (2) @(posedge clk_ctl);

        // Synchroniser (00), N_BIAS cycles (b), N_SETTLE cycles (s), then ready (r)
        wake_up = "00bbbbbsssr";

        // Normal wake-up and release
        run("normal wake", {ones(26), zeros(6)}, ones(32), {wake_up, repeat_char("r", 15), "rrsb00"});

        // Wake released in each state
        run("wake released in the synchroniser", "10000", ones(5), "00b00");
        run("wake released in BIAS", {ones(4), zeros(6)}, ones(10), "00bbbb0000");
        run("wake released in the last BIAS cycle", {ones(5), zeros(5)}, ones(10), "00bbbbb000");
        run("wake released in SETTLE", {ones(6), zeros(5)}, ones(11), "00bbbbbsb00");
        run("wake released in the last SETTLE cycle", {ones(8), zeros(5)}, ones(13), "00bbbbbsssb00");
        run("wake released on reaching ON", {ones(9), zeros(6)}, ones(15), {wake_up, "sb00"});

        // Second request while waking
        run("second request in BIAS", {ones(4), "0", ones(15), zeros(6)}, ones(26),
            {"00bbbb0bbbbbsssrrrrr", "rrsb00"});
        run("second request in SETTLE", {ones(7), "0", ones(14), zeros(6)}, ones(28),
            {"00bbbbbssbbbbbbsssrrrr", "rrsb00"});

        // Second request while stepping down
        run("second request seen in HOLD", {ones(12), "0", ones(12), zeros(6)}, ones(31),
            {wake_up, "r", "rrsbbbbbbsssr", "rrsb00"});
        run("second request seen in STOP", {ones(12), "00", ones(12), zeros(6)}, ones(32),
            {wake_up, "r", "rrsbbbbbbsssrr", "rrsb00"});
        run("second request after STOP", {ones(12), "000", ones(11), zeros(6)}, ones(32),
            {wake_up, "r", "rrsb0bbbbbsssr", "rrsb00"});

        // Reset in every state, with wake held high through it
        run("reset in OFF with a request in the synchroniser", ones(16), {"1", zeros(4), ones(11)},
            {"0000000", "bbbbbsssr"});
        release_wake("reset in OFF");
        run("reset in BIAS", ones(19), {ones(4), zeros(4), ones(11)},
            {"00bb000000", "bbbbbsssr"});
        release_wake("reset in BIAS");
        run("reset in SETTLE", ones(23), {ones(8), zeros(4), ones(11)},
            {"00bbbbbsb00000", "bbbbbsssr"});
        release_wake("reset in SETTLE");
        run("reset in ON", ones(26), {ones(11), zeros(4), ones(11)},
            {wake_up, "sb0000", "bbbbbsssr"});
        release_wake("reset in ON");
        run("reset in HOLD", {ones(11), "0", ones(16)}, {ones(14), zeros(3), ones(11)},
            {wake_up, "rrsb0000", "bbbbbsssr"});
        release_wake("reset in HOLD");
        run("reset in STOP", {ones(11), "0", ones(17)}, {ones(15), zeros(3), ones(11)},
            {wake_up, "rrsb00000", "bbbbbsssr"});
        release_wake("reset in STOP");

        // The tone must have been checked at least once
        if (tone_windows == 0) fail("no ready period lasted long enough to check the tone");

        $display("tone windows checked: %0d", tone_windows);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #100us;
        $fatal(1, "the bench did not reach its end");
    end

endmodule
