// swaldo calibration controller

module swaldo_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic [5:0] trim,
    output logic       ready
);

    // The all-zero encoding is the reset state, so a model that starts with
    // every flop at 0 and never sees a reset edge still begins in reset.
    // Every transition flips one bit, so cal and ready, decoded from the
    // state, do not glitch. The attribute keeps yosys from recoding the state.
    typedef enum logic [1:0] {
        SETTLE = 2'b00,
        SEARCH = 2'b01,
        DONE   = 2'b11
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic       settle_count;
    logic [2:0] bit_index;
    logic [1:0] searches;
    logic [5:0] previous;
    logic [5:0] code;
    logic       pending;
    logic [5:0] decided;
    logic [5:0] next_code;
    logic       search_end;
    logic       finished;
    logic [1:0] sync;
    logic       request_n;
    logic       reset_n;
    logic       gate_open;
    logic       gated_clk;

    // Gate the clock once calibrated
    always_latch begin
        if (!clk)
            gate_open = (state != DONE);
    end

    assign gated_clk = clk & gate_open;

    // Synchronise the release of reset
    assign request_n = en & bias_ok;

    always_ff @(negedge gated_clk or negedge request_n) begin
        if (!request_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // cmp high means the OTA output rose above the diode node, so the trial
    // code is too high and its bit is cleared.
    always_comb begin
        decided = code;
        if (cmp)
            decided[bit_index] = 1'b0;
    end

    // A reference still settling moves the code from one search to the
    // next. The code stands once two searches in a row agree, and the fourth
    // search's code is kept whatever it is, so that the regulator always
    // starts.
    assign search_end = (bit_index == 3'd0);
    assign finished   = search_end && ((searches != 2'd0 && decided == previous) || searches == 2'd3);

    // Code for the next bit: the decision, with the next trial bit set, or
    // the first trial of a new search
    always_comb begin
        next_code = decided;
        if (!search_end)
            next_code[bit_index - 3'd1] = 1'b1;
        else if (!finished)
            next_code = 6'b100000;
    end

    // Each bit is equalised while the clock is high, integrates while it is
    // low and is decided at the next rising edge. The decision reaches the
    // DAC through next_code during that high phase, so the next bit's trial
    // settles while its output is equalised, and it is registered at the
    // falling edge.
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= SETTLE;
            settle_count <= 1'b0;
            bit_index    <= 3'd5;
            searches     <= 2'd0;
            previous     <= 6'd0;
            code         <= 6'd0;
            pending      <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= 1'b1;
                    if (settle_count) begin
                        state <= SEARCH;
                        code  <= 6'b100000;
                    end
                end

                SEARCH: begin
                    pending <= 1'b1;
                    if (pending) begin
                        code <= next_code;
                        if (finished) begin
                            state   <= DONE;
                            pending <= 1'b0;
                        end else if (search_end) begin
                            searches  <= searches + 2'd1;
                            previous  <= decided;
                            bit_index <= 3'd5;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // Equalise in every high phase of the search, and strobe in those that
    // end an integration. Both enables change only at falling edges, so the
    // gated clock passes whole high phases.
    assign eq     = gated_clk & (state == SEARCH);
    assign strobe = gated_clk & pending;

    // Pass the code to trim only while eq is high. A mux between next_code
    // and the code register would glitch at each fall, until the register
    // has switched, while the core still takes the code. The latch closes
    // with eq at the fall, before the register moves, and holds the same code.
    always_latch begin
        if (!reset_n)
            trim = 6'd0;
        else if (eq)
            trim = pending ? next_code : code;
    end

    assign cal   = (state != DONE);
    assign ready = (state == DONE);

endmodule
