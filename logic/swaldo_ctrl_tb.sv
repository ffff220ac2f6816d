// swaldo controller testbench

`timescale 1ns / 1ps

module swaldo_ctrl_tb;

    localparam real VIN   = 1.8;      // V
    localparam real VREF  = 1.2;      // V
    localparam real ILOAD = 50e-6;    // A
    localparam real VIN_DIP = 1.40;   // V, under the supply monitor's falling trip

    // Rising clock edges from the release of en & bias_ok to ready: two in
    // the reset synchroniser, four settling, and a trial and an integration
    // for each of the six bits
    localparam int SEARCH_CLOCKS = 2 + 4 + 2 * 6;

    localparam real READY_LIMIT   = 60000.0;  // ns, from a case's start to ready
    localparam real SETTLE_TIME   = 5000.0;   // ns, from ready to the vout check
    localparam real RUN_LIMIT     = 3.0e6;    // ns, the whole run

    // The model's amplifier has a finite gain (GM1 over GO_LIGHT, about 76),
    // which leaves vout 5.5 mV above (vref - offset)/BETA at 50 uA and 1.8 V
    // whatever the code. The bound takes that in with 2.5 mV to spare.
    localparam real VOUT_TOLERANCE = 8e-3;   // V

    real  vin = VIN;
    real  vref = VREF;
    real  iload = ILOAD;
    real  vout;
    logic en = 1'b0;
    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic ready;
    logic [5:0] trim;

    // A step of 0.5 ns is stable with the load at 50 uA, and keeps the run
    // ten times shorter than the model's default of 0.05 ns.
    swaldo_model #(
        .STEP (0.5)
    ) regulator (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .clk   (clk),
        .vout  (vout),
        .ready (ready),
        .trim  (trim)
    );

    // 2 MHz clock, which a case can hold
    always #250 if (clock_running) clk = ~clk;

    // Case state
    string      case_name = "power_up";
    logic [5:0] expected = 6'd0;
    int         clocks = 0;
    bit         settled = 1'b0;
    int         mismatches = 0;
    string      first_mismatch;
    int         failures = 0;
    int         cases = 0;

    wire request = en & regulator.bias_ok;

    function automatic void note(input string what);
        if (mismatches == 0)
            first_mismatch = what;
        mismatches++;
    endfunction

    // Offset at the amplifier input, and the code a search must find
    function automatic real offset(input real vos, input int code);
        return vos + regulator.TRIM_STEP * (code - 32);
    endfunction

    function automatic real placing(input int code);
        return -regulator.TRIM_STEP * (code - 32) - regulator.TRIM_STEP / 2.0;
    endfunction

    function automatic logic [5:0] code_for(input real vos);
        code_for = 6'd0;
        for (int code = 0; code < 64; code++)
            if (offset(vos, code) <= 0.0)
                code_for = code;
    endfunction

    // Trial code after a given number of clocks, for a search that ends on code
    function automatic logic [5:0] trial(input logic [5:0] code, input int count);
        int position;
        if (count < 6)
            return 6'd0;
        if (count >= SEARCH_CLOCKS)
            return code;
        position = 5 - (count - 6) / 2;
        return (code & (6'h3f << (position + 1))) | (6'd1 << position);
    endfunction

    // Count clocks since the controller's request was released
    always @(negedge request)
        clocks = 0;

    always @(posedge clk)
        if (request)
            clocks++;

    // Check every output half a clock after each rising edge. The sample is
    // taken 1 ns after the falling edge, once strobe has taken its new value.
    always @(negedge clk) begin
        #1;
        check_outputs();
    end

    task automatic check_outputs();
        logic searching;
        logic eq_expected;
        logic strobe_expected;
        searching = (clocks < SEARCH_CLOCKS);
        eq_expected = (clocks >= 6 && clocks <= 16 && clocks % 2 == 0);
        strobe_expected = (clocks >= 7 && clocks <= 17 && clocks % 2 == 1);
        if (ready !== !searching)
            note($sformatf("at clock %0d ready expected %0d, saw %b", clocks, !searching, ready));
        else if (regulator.cal !== searching)
            note($sformatf("at clock %0d cal expected %0d, saw %b", clocks, searching, regulator.cal));
        else if (trim !== trial(expected, clocks))
            note($sformatf("at clock %0d trim expected %0d, saw %0d", clocks, trial(expected, clocks), trim));
        else if (regulator.eq !== eq_expected)
            note($sformatf("at clock %0d eq expected %0d, saw %b", clocks, eq_expected, regulator.eq));
        else if (regulator.strobe !== strobe_expected)
            note($sformatf("at clock %0d strobe expected %0d, saw %b", clocks, strobe_expected, regulator.strobe));
    endtask

    // Catch pulses outside their clocks, even between samples
    always @(posedge regulator.eq)
        if (!(clocks >= 6 && clocks <= 16 && clocks % 2 == 0))
            note($sformatf("eq pulse at clock %0d, ready %b", clocks, ready));

    always @(posedge regulator.strobe)
        if (!(clocks >= 7 && clocks <= 17 && clocks % 2 == 1))
            note($sformatf("strobe pulse at clock %0d, ready %b", clocks, ready));

    // Check that the clock gate has shut once calibrated
    always @(posedge regulator.controller.gated_clk)
        if (settled)
            note($sformatf("gated clock pulse at clock %0d after ready", clocks));

    // Hold trim and ready once calibrated
    always @(trim)
        if (settled)
            note($sformatf("trim moved to %0d after ready", trim));

    always @(negedge ready)
        if (settled)
            note("ready fell after rising");

    // Stop the run on a hang
    initial begin
        #(RUN_LIMIT);
        $display("logic: timed out at %0.1f us in case %s", $realtime / 1000.0, case_name);
        $fatal(1, "simulated-time limit reached");
    end

    // Step 60 ns past a rising edge, clear of every edge
    task automatic align();
        @(posedge clk);
        #60;
    endtask

    task automatic start_case(input string name, input real vos, input logic [5:0] code);
        align();
        en = 1'b0;
        case_name = name;
        expected = code;
        mismatches = 0;
        regulator.vos = vos;
        #1000;
        en = 1'b1;
    endtask

    // Wait, by count, for a number of search clocks
    task automatic wait_clocks(input int count);
        for (int step = 0; step < 2000 && clocks < count; step++)
            #50;
        if (clocks < count)
            note($sformatf("clock %0d never came", count));
    endtask

    task automatic finish_case();
        int waited;
        real vout_expected;
        waited = 0;
        while (ready !== 1'b1 && waited < READY_LIMIT) begin
            #10;
            waited += 10;
        end
        if (ready !== 1'b1) begin
            note($sformatf("ready expected within %0.0f us, saw %b", READY_LIMIT / 1000.0, ready));
        end else begin
            if (clocks != SEARCH_CLOCKS)
                note($sformatf("ready expected at clock %0d, rose at clock %0d", SEARCH_CLOCKS, clocks));
            settled = 1'b1;
            #(SETTLE_TIME);
            if (trim !== expected)
                note($sformatf("code expected %0d, saw %0d", expected, trim));
            vout_expected = (vref - offset(regulator.vos, trim)) / regulator.BETA;
            if (!(vout >= vout_expected - VOUT_TOLERANCE && vout <= vout_expected + VOUT_TOLERANCE))
                note($sformatf("vout expected %0.4f V within %0.1f mV, saw %0.4f V",
                               vout_expected, VOUT_TOLERANCE * 1e3, vout));
        end
        cases++;
        if (mismatches > 0) begin
            failures++;
            $display("FAIL %s: %s (%0d mismatches, code expected %0d, saw %0d)", case_name, first_mismatch,
                     mismatches, expected, trim);
        end else begin
            $display("logic: %s found code %0d, vout %0.4f V, %0.2f mV from the ideal", case_name, trim, vout,
                     (vout - (vref - offset(regulator.vos, trim)) / regulator.BETA) * 1e3);
        end
        settled = 1'b0;
    endtask

    initial begin
        real vos;

        $display("logic: trim step %0.4f mV, beta %0.4f, %0d clocks from release to ready",
                 regulator.TRIM_STEP * 1e3, regulator.BETA, SEARCH_CLOCKS);

        // Every code
        for (int code = 0; code < 64; code++) begin
            start_case($sformatf("code_%0d", code), placing(code), code);
            finish_case();
        end

        // Offsets beyond either end of the range
        vos = 40.0 * regulator.TRIM_STEP;
        start_case("beyond_low_end", vos, code_for(vos));
        if (code_for(vos) != 0)
            note($sformatf("offset %0.2f mV does not lie beyond code 0", vos * 1e3));
        finish_case();

        vos = -40.0 * regulator.TRIM_STEP;
        start_case("beyond_high_end", vos, code_for(vos));
        if (code_for(vos) != 63)
            note($sformatf("offset %0.2f mV does not lie beyond code 63", vos * 1e3));
        finish_case();

        // Drop en halfway through a search. The offset moves while en is low,
        // so only a search run again from the top finds the code expected.
        start_case("en_restart", placing(42), 42);
        wait_clocks(11);
        align();
        en = 1'b0;
        regulator.vos = placing(21);
        expected = 21;
        #1000;
        en = 1'b1;
        finish_case();

        // Dip the supply under the monitor's falling trip halfway through,
        // and move the offset while bias_ok is low
        start_case("bias_restart", placing(13), 13);
        wait_clocks(11);
        align();
        for (int step = 1; step <= 100; step++) begin
            vin = VIN - (VIN - VIN_DIP) * step / 100.0;
            #1;
        end
        if (regulator.bias_ok !== 1'b0)
            note($sformatf("bias_ok expected low at %0.2f V, saw %b", vin, regulator.bias_ok));
        regulator.vos = placing(50);
        expected = 50;
        #2000;
        align();
        for (int step = 1; step <= 100; step++) begin
            vin = VIN_DIP + (VIN - VIN_DIP) * step / 100.0;
            #1;
        end
        finish_case();

        // Bring the reference up several microseconds after en
        align();
        vref = 0.0;
        start_case("late_reference", placing(27), 27);
        #6000;
        if (regulator.bias_ok !== 1'b0 || clocks != 0)
            note($sformatf("search started without the reference, bias_ok %b at clock %0d",
                           regulator.bias_ok, clocks));
        align();
        for (int step = 1; step <= 1000; step++) begin
            vref = VREF * step / 1000.0;
            #1;
        end
        finish_case();

        // Hold the clock high for 7 us halfway through a search
        start_case("clock_stop", placing(38), 38);
        wait_clocks(11);
        align();
        clock_running = 1'b0;
        #7000;
        clock_running = 1'b1;
        finish_case();

        $display("logic: %0d cases run, %0d failed", cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
