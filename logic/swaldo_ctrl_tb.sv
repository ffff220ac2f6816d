// swaldo controller testbench

`timescale 1ns / 1ps

module swaldo_ctrl_tb;

    // Noise count: comparator noise at the amplifier input, and the seeds
    // of the noise and of the offsets. The noise is the worst corner's decision
    // noise from the ota bench's .noise run, 63.4 uV at ss_hot against a step
    // of 0.334 mV there (ota bench in the CI run that the README names).
    parameter real NOISE_SIGMA = 63.4e-6;  // V rms
    parameter int  NOISE_SEED  = 20231;
    parameter int  OFFSET_SEED = 4049;
    parameter int  POWER_UPS   = 2000;

    localparam real VIN   = 1.8;      // V
    localparam real VREF  = 1.2;      // V
    localparam real ILOAD = 50e-6;    // A
    localparam real VIN_DIP = 1.40;   // V, under the supply monitor's falling trip

    // Falling clock edges from the release of en & bias_ok. Reset is
    // released at the second and the search entered with code 32 at the
    // fourth. Each bit then integrates through the low phase after its edge
    // and is decided at the next rise, and the edge after the last decision
    // registers the code with ready.
    localparam int RELEASE_EDGE   = 2;
    localparam int SEARCH_EDGE    = RELEASE_EDGE + 2;
    localparam int FIRST_BIT_EDGE = SEARCH_EDGE + 1;
    localparam int SEARCH_LENGTH  = 6;
    localparam int SEARCHES_MIN   = 2;
    localparam int SEARCHES_MAX   = 4;

    localparam real READY_LIMIT   = 60000.0;  // ns, from a case's start to ready
    localparam real SETTLE_TIME   = 5000.0;   // ns, from ready to the vout check
    localparam real RUN_LIMIT     = 6.0e6;    // ns, the whole run, with room for four searches in every case
    localparam real COUNT_HALF    = 2.0;      // ns, half a clock of the noise count

    // The model's amplifier has a finite gain (GM1 over GO_LIGHT, about 98),
    // which leaves vout 0.01 to 0.88 mV above (vref - offset)/BETA at 50 uA and
    // 1.8 V, depending on the code. The bound takes that in with 7 mV to spare.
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
    bit         passing = 1'b1;
    bit         settled = 1'b0;
    realtime    en_time = 0;
    realtime    release_time = 0;
    realtime    ready_time = 0;
    realtime    edge_time = 0;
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

    function automatic int ready_edge();
        return FIRST_BIT_EDGE + SEARCH_LENGTH * searches;
    endfunction

    // Check that each of a case's first searches finds a new code, as the
    // case needs for the controller to search again
    function automatic void check_codes_differ(input int count);
        for (int index = 1; index < count; index++)
            if (search_codes[index] == search_codes[index - 1])
                note($sformatf("searches %0d and %0d both find %0d, so the controller stops early",
                               index, index + 1, search_codes[index]));
    endfunction

    // Code held through the low phase after a falling edge. trim is latched
    // while eq is high, so it keeps its reset value until the first trial.
    function automatic logic [5:0] registered(input int count);
        logic [5:0] code;
        int step;
        int position;
        if (count <= SEARCH_EDGE)
            return 6'd0;
        if (count >= ready_edge())
            return expected();
        step = count - FIRST_BIT_EDGE;
        code = search_codes[step / SEARCH_LENGTH];
        position = 5 - step % SEARCH_LENGTH;
        return (code & (6'h3f << (position + 1))) | (6'd1 << position);
    endfunction

    // Code shown in a phase. From the search's first edge on, a high phase
    // already shows what the next falling edge registers.
    function automatic logic [5:0] shown(input int count, input logic high);
        if (high && count >= SEARCH_EDGE)
            return registered(count + 1);
        return registered(count);
    endfunction

    // Phases that carry eq, and those that carry a strobe
    function automatic bit eq_due(input int count, input logic high);
        return high && count >= SEARCH_EDGE && count < ready_edge();
    endfunction

    function automatic bit strobe_due(input int count, input logic high);
        return high && count >= FIRST_BIT_EDGE && count < ready_edge();
    endfunction

    // Count falling edges since the controller's request was released. A
    // high phase that begins with the clock gate shut passes no falling
    // edge, even when en has cycled since.
    always @(negedge request)
        clocks = 0;

    always @(posedge clk)
        passing = !(request && clocks >= ready_edge());

    always @(negedge clk)
        if (request && passing) begin
            clocks++;
            if (clocks == RELEASE_EDGE)
                release_time = $realtime;
        end

    always @(posedge en)
        en_time = $realtime;

    always @(posedge ready)
        ready_time = $realtime;

    // Check every output 1 ns into each phase
    always @(clk) begin
        #1;
        check_outputs();
    end

    task automatic check_outputs();
        logic searching;
        logic [5:0] code;
        searching = (clocks < ready_edge());
        code = shown(clocks, clk);
        if (ready !== !searching)
            note($sformatf("at edge %0d, clock %b, ready expected %0d, saw %b", clocks, clk, !searching, ready));
        else if (regulator.cal !== searching)
            note($sformatf("at edge %0d, clock %b, cal expected %0d, saw %b", clocks, clk, searching,
                           regulator.cal));
        else if (trim !== code)
            note($sformatf("at edge %0d, clock %b, trim expected %0d, saw %0d", clocks, clk, code, trim));
        else if (regulator.eq !== eq_due(clocks, clk))
            note($sformatf("at edge %0d, clock %b, eq expected %0d, saw %b", clocks, clk, eq_due(clocks, clk),
                           regulator.eq));
        else if (regulator.strobe !== strobe_due(clocks, clk))
            note($sformatf("at edge %0d, clock %b, strobe expected %0d, saw %b", clocks, clk,
                           strobe_due(clocks, clk), regulator.strobe));
    endtask

    // Catch pulses outside their phases, even between samples
    always @(posedge regulator.eq)
        if (!eq_due(clocks, clk))
            note($sformatf("eq pulse at edge %0d, ready %b", clocks, ready));

    always @(posedge regulator.strobe)
        if (!strobe_due(clocks, clk))
            note($sformatf("strobe pulse at edge %0d, ready %b", clocks, ready));

    // Let trim move only with a clock edge or a change of the request. The
    // check waits out the time step, so the edge is always seen first.
    always @(clk or request)
        edge_time = $realtime;

    always @(trim) begin
        #0;
        if ($realtime != edge_time)
            note($sformatf("trim moved to %0d in the middle of a phase at edge %0d", trim, clocks));
    end

    // Check that the clock gate has shut once calibrated
    always @(posedge regulator.controller.gated_clk)
        if (settled)
            note($sformatf("gated clock pulse at edge %0d after ready", clocks));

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

    // Wait, by count, for a falling edge, and step 60 ns into the low phase
    // after it
    task automatic wait_clocks(input int count);
        for (int step = 0; step < 4000 && clocks < count; step++)
            #10;
        if (clocks < count)
            note($sformatf("edge %0d never came", count));
        #50;
    endtask

    // Wait for the first integration of a search
    task automatic wait_search(input int index);
        wait_clocks(FIRST_BIT_EDGE + SEARCH_LENGTH * index);
    endtask

    // Move the offset after the third bit of a search, as a reference still
    // settling would
    task automatic move_offset(input int index, input real vos);
        wait_clocks(FIRST_BIT_EDGE + SEARCH_LENGTH * index + 3);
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

    // Sit the offset on the threshold between codes c and c + 1, and let
    // the decision there come out high in the first search and low in the
    // next ones, as the comparator's noise would
    task automatic flip_decision(input string name, input int code);
        real kick;
        kick = 0.1 * regulator.TRIM_STEP;
        start_case(name, -regulator.TRIM_STEP * (code + 1 - 32), code);
        regulator.comparator.noise = kick;
        search_codes[0] = code;
        search_codes[1] = code + 1;
        search_codes[2] = code + 1;
        searches = 3;
        check_codes_differ(2);
        wait_search(1);
        regulator.comparator.noise = -kick;
        finish_case();
        regulator.comparator.noise = 0.0;
    endtask

    // Wait for ready and check the edge it rose at
    task automatic wait_ready();
        int waited;
        waited = 0;
        while (ready !== 1'b1 && waited < READY_LIMIT) begin
            #10;
            waited += 10;
        end
        if (ready !== 1'b1)
            note($sformatf("ready expected within %0.0f us, saw %b", READY_LIMIT / 1000.0, ready));
        else if (clocks != ready_edge())
            note($sformatf("ready expected at edge %0d, rose at edge %0d", ready_edge(), clocks));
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
            $display("logic: %s found code %0d after %0d searches, ready %0.1f us after reset, vout %0.4f V, %0.2f mV from the ideal",
                     case_name, trim, searches, (ready_time - release_time) / 1000.0, vout,
                     (vout - (vref - offset(regulator.vos, trim)) / regulator.BETA) * 1e3);
        end
        settled = 1'b0;
    endtask

    // Controller of the noise count, with the model's comparator and a
    // clock of its own. The search has no time constants in RTL, so the
    // clock runs at 250 MHz to keep the count short. en starts high, so that
    // the first power-up's fall of en resets the controller.
    logic       count_clk = 1'b0;
    logic       count_en = 1'b1;
    real        count_vos = 0.0;
    real        count_step;
    logic       count_cmp;
    logic       count_cal;
    logic       count_eq;
    logic       count_strobe;
    logic [5:0] count_trim;
    logic       count_ready;

    swaldo_ctrl counted (
        .clk     (count_clk),
        .en      (count_en),
        .bias_ok (1'b1),
        .cmp     (count_cmp),
        .cal     (count_cal),
        .eq      (count_eq),
        .strobe  (count_strobe),
        .trim    (count_trim),
        .ready   (count_ready)
    );

    swaldo_comparator #(
        .NOISE (NOISE_SIGMA),
        .SEED  (NOISE_SEED)
    ) noisy (
        .vos    (count_vos),
        .step   (count_step),
        .eq     (count_eq),
        .strobe (count_strobe),
        .trim   (count_trim),
        .cmp    (count_cmp)
    );

    // Check the counted controller's outputs 1 ns into a phase
    task automatic check_count(input string phase, input logic [5:0] code, input logic done);
        if (count_trim !== code || count_ready !== done || count_cal !== !done)
            note($sformatf("power-up with offset %0.4f mV, %s: trim %0d, ready %b, cal %b, expected trim %0d and ready %b",
                           count_vos * 1e3, phase, count_trim, count_ready, count_cal, code, done));
    endtask

    // Power up the counted controller once, following its search with the
    // decisions that the noise gives, and return the searches it took
    task automatic count_power_up(output int taken);
        logic [5:0] code;
        logic [5:0] trial;
        logic [5:0] previous;
        logic [5:0] next;
        logic decision;
        bit finished;

        // Release reset and clock up to the first integration
        count_en = 1'b0;
        #(COUNT_HALF);
        count_en = 1'b1;
        for (int count = 1; count <= FIRST_BIT_EDGE; count++) begin
            #(COUNT_HALF);
            count_clk = 1'b1;
            #(COUNT_HALF);
            count_clk = 1'b0;
            #1;
            if (count < FIRST_BIT_EDGE)
                #(COUNT_HALF - 1.0);
        end

        // Follow each bit's decision
        previous = 6'd0;
        taken = 0;
        finished = 1'b0;
        while (!finished) begin
            code = 6'd0;
            for (int position = 5; position >= 0; position--) begin
                trial = code | (6'd1 << position);
                check_count($sformatf("search %0d, bit %0d integrating", taken + 1, position), trial, 1'b0);

                #(COUNT_HALF - 1.0);
                count_clk = 1'b1;
                #1;
                decision = (count_vos + count_step * (real'(trial) - 32.0) + noisy.noise > 0.0);
                if (count_cmp !== decision)
                    note($sformatf("comparator decided %b on code %0d with noise %0.2f uV", count_cmp, trial,
                                   noisy.noise * 1e6));
                code = decision ? code : trial;
                if (position > 0) begin
                    next = code | (6'd1 << (position - 1));
                end else begin
                    finished = (taken > 0 && code == previous) || taken == SEARCHES_MAX - 1;
                    next = finished ? code : 6'b100000;
                end
                check_count($sformatf("search %0d, bit %0d decided", taken + 1, position), next, 1'b0);

                #(COUNT_HALF - 1.0);
                count_clk = 1'b0;
                #1;
            end
            previous = code;
            taken++;
        end
        check_count("after the last search", code, 1'b1);
    endtask

    // Power up many times with offsets spread evenly over the trim range and
    // noise on every decision, and count the searches taken
    task automatic count_searches();
        int seed;
        int taken;
        int third;
        int fourth;
        real estimate;
        case_name = "noise_count";
        mismatches = 0;
        seed = OFFSET_SEED;
        count_step = regulator.TRIM_STEP;
        third = 0;
        fourth = 0;
        for (int run = 0; run < POWER_UPS; run++) begin
            count_vos = count_step * $dist_uniform(seed, -32000000, 31999999) / 1.0e6;
            count_power_up(taken);
            if (taken >= 3)
                third++;
            if (taken >= 4)
                fourth++;
        end
        cases++;
        if (mismatches > 0) begin
            failures++;
            $display("FAIL %s: %s (%0d mismatches)", case_name, first_mismatch, mismatches);
        end

        // Two searches differ when the decision at the threshold nearest the
        // offset comes out differently, which averages to 2 sigma / (sqrt(pi) step)
        // over offsets spread evenly across a step. Half of those then need
        // a fourth search, because the third differs from the second exactly
        // when it repeats the first.
        estimate = 2.0 * NOISE_SIGMA / ($sqrt(3.14159265358979) * count_step);
        $display("logic: %0d power-ups with %0.1f uV rms of noise on each decision, seeds %0d and %0d",
                 POWER_UPS, NOISE_SIGMA * 1e6, NOISE_SEED, OFFSET_SEED);
        $display("noise_sigma_uv = %0.2f", NOISE_SIGMA * 1e6);
        $display("noise_power_ups = %0d", POWER_UPS);
        $display("third_search_pct = %0.2f", 100.0 * third / POWER_UPS);
        $display("fourth_search_pct = %0.2f", 100.0 * fourth / POWER_UPS);
        $display("disagreement_estimate_pct = %0.2f", 100.0 * estimate);
        $display("fourth_search_estimate_pct = %0.2f", 50.0 * estimate);
    endtask

    initial begin
        real vos;

        $display("logic: trim step %0.4f mV, beta %0.4f, ready at falling edge %0d after the release with %0d searches, %0d with %0d",
                 regulator.TRIM_STEP * 1e3, regulator.BETA, FIRST_BIT_EDGE + SEARCH_LENGTH * SEARCHES_MIN,
                 SEARCHES_MIN, FIRST_BIT_EDGE + SEARCH_LENGTH * SEARCHES_MAX, SEARCHES_MAX);

        // Ramp the rail after a microsecond with en low. A rail already up
        // at time zero leaves the model's Miller capacitor far from its usual
        // charge, and the first two closings of the loop then overshoot past
        // the vout check.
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
        wait_clocks(FIRST_BIT_EDGE + 3);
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
        wait_clocks(FIRST_BIT_EDGE + 3);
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
            note($sformatf("search started without the reference, bias_ok %b at edge %0d",
                           regulator.bias_ok, clocks));
        align();
        for (int step = 1; step <= 1000; step++) begin
            vref = VREF * step / 1000.0;
            #1;
        end
        finish_case();

        // Hold the clock high for 7 us halfway through a search
        start_case("clock_stop", placing(38), 38);
        wait_clocks(FIRST_BIT_EDGE + 3);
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

        // Flip the decision on a threshold between the first search and the
        // next, once at the last bit and once at the first
        flip_decision("decision_flip_bit_0", 20);
        flip_decision("decision_flip_bit_5", 31);

        // Move the offset from end to end before every search, so that each
        // search moves and the fourth search's code stands
        start_case("longest_calibration", placing(63), 63);
        searches = SEARCHES_MAX;
        search_codes[0] = 63;
        search_codes[1] = 0;
        search_codes[2] = 62;
        search_codes[3] = 1;
        check_codes_differ(SEARCHES_MAX);
        for (int index = 1; index < SEARCHES_MAX; index++) begin
            wait_search(index);
            regulator.vos = placing(search_codes[index]);
        end
        finish_case();
        if (mismatches == 0) begin
            $display("longest_calibration_us = %0.2f", (ready_time - release_time) / 1000.0);
            $display("longest_calibration_from_en_us = %0.2f", (ready_time - en_time) / 1000.0);
        end

        // Cycle en with the clock held low, then high
        cycle_en_held("en_cycle_clock_low", 1'b0, 44, 9);
        cycle_en_held("en_cycle_clock_high", 1'b1, 17, 58);

        // Count the searches under noise, with the regulator's clock held
        clock_running = 1'b0;
        count_searches();

        $display("logic: %0d cases run, %0d failed", cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
