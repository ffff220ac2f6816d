// swaldo controller testbench

`timescale 1ns / 1ps

module swaldo_ctrl_tb;

    localparam real VIN   = 1.8;      // V
    localparam real VREF  = 1.2;      // V
    localparam real ILOAD = 50e-6;    // A
    localparam real VIN_DIP = 1.40;   // V, under the supply monitor's falling trip

    // Rising clock edges from the release of en & bias_ok: two in the reset
    // synchroniser and four settling, then a trial and an integration for
    // each of the six bits of every search
    localparam int SETTLE_CLOCKS = 2 + 4;
    localparam int SEARCH_LENGTH = 2 * 6;
    localparam int SEARCHES_MIN  = 2;
    localparam int SEARCHES_MAX  = 4;

    localparam real READY_LIMIT   = 60000.0;  // ns, from a case's start to ready
    localparam real SETTLE_TIME   = 5000.0;   // ns, from ready to the vout check
    localparam real RUN_LIMIT     = 6.0e6;    // ns, the whole run, with room for four searches in every case

    // The model's amplifier has a finite gain (GM1 over GO_LIGHT, about 94),
    // which leaves vout 4.9 to 5.5 mV above (vref - offset)/BETA at 50 uA and
    // 1.8 V, depending on the code. The bound takes that in with 2.5 mV to spare.
    localparam real VOUT_TOLERANCE = 8e-3;   // V
    localparam real VOUT_OFF       = 0.1;    // V, output held off in reset

    real  vin = 0.0;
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

    // Case state, with the code each search of the case must find
    string      case_name = "power_up";
    logic [5:0] search_codes [SEARCHES_MAX];
    int         searches = SEARCHES_MIN;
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

    // Code a search finds when the offset moves from early to late after
    // its first three bits
    function automatic logic [5:0] search(input real early, input real late);
        logic [5:0] code;
        code = 6'd0;
        for (int position = 5; position >= 0; position--) begin
            code[position] = 1'b1;
            if (offset((position >= 3) ? early : late, code) > 0.0)
                code[position] = 1'b0;
        end
        return code;
    endfunction

    function automatic logic [5:0] expected();
        return search_codes[searches - 1];
    endfunction

    function automatic int ready_clock();
        return SETTLE_CLOCKS + SEARCH_LENGTH * searches;
    endfunction

    // Check that each of a case's first searches finds a new code, as the
    // case needs for the controller to search again
    function automatic void check_codes_differ(input int count);
        for (int index = 1; index < count; index++)
            if (search_codes[index] == search_codes[index - 1])
                note($sformatf("searches %0d and %0d both find %0d, so the controller stops early",
                               index, index + 1, search_codes[index]));
    endfunction

    // Trial code after a given number of clocks
    function automatic logic [5:0] trial(input int count);
        logic [5:0] code;
        int position;
        if (count < SETTLE_CLOCKS)
            return 6'd0;
        if (count >= ready_clock())
            return expected();
        code = search_codes[(count - SETTLE_CLOCKS) / SEARCH_LENGTH];
        position = 5 - (count - SETTLE_CLOCKS) % SEARCH_LENGTH / 2;
        return (code & (6'h3f << (position + 1))) | (6'd1 << position);
    endfunction

    // Clocks that carry an eq pulse, and those that carry a strobe
    function automatic bit eq_due(input int count);
        return count >= SETTLE_CLOCKS && count < ready_clock() && (count - SETTLE_CLOCKS) % 2 == 0;
    endfunction

    function automatic bit strobe_due(input int count);
        return count > SETTLE_CLOCKS && count < ready_clock() && (count - SETTLE_CLOCKS) % 2 == 1;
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
        searching = (clocks < ready_clock());
        eq_expected = eq_due(clocks);
        strobe_expected = strobe_due(clocks);
        if (ready !== !searching)
            note($sformatf("at clock %0d ready expected %0d, saw %b", clocks, !searching, ready));
        else if (regulator.cal !== searching)
            note($sformatf("at clock %0d cal expected %0d, saw %b", clocks, searching, regulator.cal));
        else if (trim !== trial(clocks))
            note($sformatf("at clock %0d trim expected %0d, saw %0d", clocks, trial(clocks), trim));
        else if (regulator.eq !== eq_expected)
            note($sformatf("at clock %0d eq expected %0d, saw %b", clocks, eq_expected, regulator.eq));
        else if (regulator.strobe !== strobe_expected)
            note($sformatf("at clock %0d strobe expected %0d, saw %b", clocks, strobe_expected, regulator.strobe));
    endtask

    // Catch pulses outside their clocks, even between samples
    always @(posedge regulator.eq)
        if (!eq_due(clocks))
            note($sformatf("eq pulse at clock %0d, ready %b", clocks, ready));

    always @(posedge regulator.strobe)
        if (!strobe_due(clocks))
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

    task automatic expect_code(input logic [5:0] code);
        search_codes[0] = code;
        search_codes[1] = code;
        searches = SEARCHES_MIN;
    endtask

    task automatic start_case(input string name, input real vos, input logic [5:0] code);
        align();
        en = 1'b0;
        case_name = name;
        expect_code(code);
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

    // Move the offset after the third bit of a search, as a reference still
    // settling would
    task automatic move_offset(input int index, input real vos);
        wait_clocks(SETTLE_CLOCKS + SEARCH_LENGTH * index + 5);
        align();
        regulator.vos = vos;
    endtask

    // Move the offset halfway through the first search. The second search
    // disagrees with it, and a third agrees with the second.
    task automatic settle_offset(input string name, input int first, input int second);
        start_case(name, placing(first), first);
        search_codes[0] = search(placing(first), placing(second));
        search_codes[1] = second;
        search_codes[2] = second;
        searches = 3;
        check_codes_differ(2);
        move_offset(0, placing(second));
        finish_case();
    endtask

    // Wait for ready and check the clock it rose at
    task automatic wait_ready();
        int waited;
        waited = 0;
        while (ready !== 1'b1 && waited < READY_LIMIT) begin
            #10;
            waited += 10;
        end
        if (ready !== 1'b1)
            note($sformatf("ready expected within %0.0f us, saw %b", READY_LIMIT / 1000.0, ready));
        else if (clocks != ready_clock())
            note($sformatf("ready expected at clock %0d, rose at clock %0d", ready_clock(), clocks));
    endtask

    // Stop the clock at a level once calibrated, then drop and raise en with
    // the clock still held. The controller must stay in reset with the output
    // off until the clock runs again, then calibrate from the start.
    task automatic cycle_en_held(input string name, input logic level, input int first, input int second);
        realtime stopped_at;
        start_case(name, placing(first), first);
        wait_ready();
        settled = 1'b1;
        #(SETTLE_TIME);
        if (trim !== first)
            note($sformatf("code expected %0d before the clock stopped, saw %0d", first, trim));

        // Stop the clock just past an edge to the level asked for
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #60;
        clock_running = 1'b0;
        stopped_at = $realtime;
        #1000;

        // Cycle en and move the offset while it is low
        settled = 1'b0;
        en = 1'b0;
        regulator.vos = placing(second);
        expect_code(second);
        #1000;
        en = 1'b1;

        // Check the reset state for as long as the clock is held
        for (int step = 0; step < 60; step++) begin
            #100;
            if (ready !== 1'b0 || regulator.cal !== 1'b1)
                note($sformatf("with the clock held %0d, ready %b and cal %b", level, ready, regulator.cal));
            if (clk !== level)
                note($sformatf("clock expected held at %0d, saw %b", level, clk));
        end
        if (!(vout < VOUT_OFF))
            note($sformatf("vout expected under %0.2f V with the clock held, saw %0.4f V", VOUT_OFF, vout));
        $display("logic: %s held the clock at %0d for %0.1f us, ready %b, cal %b, vout %0.4f V", name, level,
                 ($realtime - stopped_at) / 1000.0, ready, regulator.cal, vout);

        clock_running = 1'b1;
        finish_case();
    endtask

    task automatic finish_case();
        real vout_expected;
        wait_ready();
        if (ready === 1'b1) begin
            settled = 1'b1;
            #(SETTLE_TIME);
            if (trim !== expected())
                note($sformatf("code expected %0d, saw %0d", expected(), trim));
            vout_expected = (vref - offset(regulator.vos, trim)) / regulator.BETA;
            if (!(vout >= vout_expected - VOUT_TOLERANCE && vout <= vout_expected + VOUT_TOLERANCE))
                note($sformatf("vout expected %0.4f V within %0.1f mV, saw %0.4f V",
                               vout_expected, VOUT_TOLERANCE * 1e3, vout));
        end
        cases++;
        if (mismatches > 0) begin
            failures++;
            $display("FAIL %s: %s (%0d mismatches, code expected %0d, saw %0d)", case_name, first_mismatch,
                     mismatches, expected(), trim);
        end else begin
            $display("logic: %s found code %0d after %0d searches, vout %0.4f V, %0.2f mV from the ideal",
                     case_name, trim, searches, vout,
                     (vout - (vref - offset(regulator.vos, trim)) / regulator.BETA) * 1e3);
        end
        settled = 1'b0;
    endtask

    initial begin
        real vos;

        $display("logic: trim step %0.4f mV, beta %0.4f, %0d clocks from release to ready, %0d with %0d searches",
                 regulator.TRIM_STEP * 1e3, regulator.BETA, SETTLE_CLOCKS + SEARCH_LENGTH * SEARCHES_MIN,
                 SETTLE_CLOCKS + SEARCH_LENGTH * SEARCHES_MAX, SEARCHES_MAX);

        // Ramp the rail once the first clock edge has reset the controller.
        // bias_ok starts low without an edge, so the outputs are unknown until
        // then. A rail already up through that time leaves the model's Miller
        // capacitor far from its usual charge, and the first two closings of
        // the loop then overshoot past the vout check.
        #1000;
        for (int step = 1; step <= 100; step++) begin
            vin = VIN * step / 100.0;
            #10;
        end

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
        expect_code(21);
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
        expect_code(50);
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

        // Move the offset once, up and then down
        settle_offset("offset_settling_up", 20, 29);
        settle_offset("offset_settling_down", 42, 21);

        // Move the offset down during every search. No two searches in a row
        // agree, and the fourth search's code is kept.
        start_case("offset_drifting", placing(50), 50);
        searches = SEARCHES_MAX;
        for (int index = 0; index < SEARCHES_MAX; index++)
            search_codes[index] = search(placing(50 - 8 * index), placing(42 - 8 * index));
        check_codes_differ(SEARCHES_MAX);
        for (int index = 0; index < SEARCHES_MAX; index++)
            move_offset(index, placing(42 - 8 * index));
        finish_case();

        // Cycle en with the clock held low, then high
        cycle_en_held("en_cycle_clock_low", 1'b0, 44, 9);
        cycle_en_held("en_cycle_clock_high", 1'b1, 17, 58);

        $display("logic: %0d cases run, %0d failed", cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
