// swaldo controller reset test

`timescale 1ns / 1ps

module swaldo_ctrl_reset_tb;

    localparam int HOLD_CLOCKS = 10;           // clocks held in reset
    localparam int RUN_CLOCKS  = 5 + 6 * 4 + 5; // four searches and beyond
    localparam real RUN_LIMIT  = 200000.0; // ns

    logic clk = 1'b0;
    int   unknown_outputs = 0;
    int   checks = 0;

    // 2 MHz clock
    always #250 clk = ~clk;

    // Controller held first by en
    logic       en_a;
    logic       bias_ok_a = 1'b1;
    logic       cmp_a = 1'b0;
    logic       cal_a, eq_a, strobe_a, ready_a;
    logic [5:0] trim_a;
    string      phase_a = "en low from power-up";

    swaldo_ctrl by_enable (
        .clk     (clk),
        .en      (en_a),
        .bias_ok (bias_ok_a),
        .cmp     (cmp_a),
        .cal     (cal_a),
        .eq      (eq_a),
        .strobe  (strobe_a),
        .trim    (trim_a),
        .ready   (ready_a)
    );

    // Controller held first by bias_ok
    logic       en_b = 1'b1;
    logic       bias_ok_b;
    logic       cmp_b = 1'b0;
    logic       cal_b, eq_b, strobe_b, ready_b;
    logic [5:0] trim_b;
    string      phase_b = "bias_ok low from power-up";

    swaldo_ctrl by_bias (
        .clk     (clk),
        .en      (en_b),
        .bias_ok (bias_ok_b),
        .cmp     (cmp_b),
        .cal     (cal_b),
        .eq      (eq_b),
        .strobe  (strobe_b),
        .trim    (trim_b),
        .ready   (ready_b)
    );

    // Decide each trial against a fixed code, as the comparator would. At
    // the strobe trim already shows the next trial, so the code is taken
    // halfway through the low phase before it.
    logic [5:0] integrated_a = 6'd0;
    logic [5:0] integrated_b = 6'd0;

    always @(negedge clk) begin
        #125;
        integrated_a = trim_a;
        integrated_b = trim_b;
    end

    always @(posedge strobe_a)
        cmp_a <= (integrated_a > 6'd45);

    always @(posedge strobe_b)
        cmp_b <= (integrated_b > 6'd18);

    // Gather each controller's outputs on a wire. Icarus 13 finds a
    // concatenation of task or function arguments unknown whatever its bits,
    // so $isunknown is taken on these wires instead.
    wire [9:0] outputs_a = {cal_a, eq_a, strobe_a, trim_a, ready_a};
    wire [9:0] outputs_b = {cal_b, eq_b, strobe_b, trim_b, ready_b};

    // Check both controllers 1 ns after every clock edge and halfway
    // through every phase, because eq, strobe and trim follow the clock
    task automatic check(input string name, input string phase, input logic unknown, input logic [9:0] outputs);
        checks++;
        if (unknown) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %0.3f us, %s: cal %b eq %b strobe %b trim %b ready %b",
                     name, $realtime / 1000.0, phase, outputs[9], outputs[8], outputs[7], outputs[6:1], outputs[0]);
        end
    endtask

    always @(clk) begin
        #1;
        check("by_enable", phase_a, $isunknown(outputs_a), outputs_a);
        check("by_bias", phase_b, $isunknown(outputs_b), outputs_b);
        #124;
        check("by_enable", phase_a, $isunknown(outputs_a), outputs_a);
        check("by_bias", phase_b, $isunknown(outputs_b), outputs_b);
    end

    // Stop the run on a hang
    initial begin
        #(RUN_LIMIT);
        $display("logic_reset: timed out at %0.1f us", $realtime / 1000.0);
        $fatal(1, "simulated-time limit reached");
    end

    // Step 60 ns past a rising edge, clear of every edge
    task automatic align();
        @(posedge clk);
        #60;
    endtask

    initial begin
        // Drive the holding inputs low from unknown, as at power-up, and
        // check before the first clock edge that the reset acts at once
        #1;
        en_a = 1'b0;
        bias_ok_b = 1'b0;
        #99;
        check("by_enable", "reset before the first clock edge", $isunknown(outputs_a), outputs_a);
        check("by_bias", "reset before the first clock edge", $isunknown(outputs_b), outputs_b);

        // Hold each controller in reset
        repeat (HOLD_CLOCKS) align();
        $display("logic_reset: releasing en of by_enable and bias_ok of by_bias at %0.3f us", $realtime / 1000.0);
        en_a = 1'b1;
        phase_a = "searching after en";
        bias_ok_b = 1'b1;
        phase_b = "searching after bias_ok";

        repeat (RUN_CLOCKS) align();
        $display("logic_reset: by_enable ready %b with code %0d, by_bias ready %b with code %0d",
                 ready_a, trim_a, ready_b, trim_b);

        // Hold each again by its other input
        bias_ok_a = 1'b0;
        phase_a = "bias_ok low";
        en_b = 1'b0;
        phase_b = "en low";
        repeat (HOLD_CLOCKS) align();
        $display("logic_reset: releasing bias_ok of by_enable and en of by_bias at %0.3f us", $realtime / 1000.0);
        bias_ok_a = 1'b1;
        phase_a = "searching after bias_ok";
        en_b = 1'b1;
        phase_b = "searching after en";

        repeat (RUN_CLOCKS) align();
        $display("logic_reset: by_enable ready %b with code %0d, by_bias ready %b with code %0d",
                 ready_a, trim_a, ready_b, trim_b);

        $display("logic_reset: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
