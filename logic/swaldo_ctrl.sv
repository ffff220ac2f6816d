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
        SETTLE    = 2'b00,
        TRIAL     = 2'b01,
        INTEGRATE = 2'b11,
        DONE      = 2'b10
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [1:0] settle_count;
    logic [2:0] bit_index;
    logic [1:0] searches;
    logic [5:0] previous;
    logic [5:0] decided;
    logic       repeated;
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

    always_ff @(posedge gated_clk or negedge request_n) begin
        if (!request_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // cmp high means the OTA output rose above the diode node, so the trial
    // code is too high and its bit is cleared.
    always_comb begin
        decided = trim;
        if (cmp)
            decided[bit_index] = 1'b0;
    end

    // A reference still settling moves the code from one search to the
    // next. The code stands once two searches in a row agree, and the fourth
    // search's code is kept whatever it is, so that the regulator always
    // starts.
    assign repeated = (searches != 2'd0) && (decided == previous);

    // Run the settling count and the searches
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= SETTLE;
            settle_count <= 2'd0;
            bit_index    <= 3'd0;
            searches     <= 2'd0;
            previous     <= 6'd0;
            trim         <= 6'd0;
            eq           <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 2'd1;
                    if (settle_count == 2'd3) begin
                        state     <= TRIAL;
                        bit_index <= 3'd5;
                        trim      <= 6'b100000;
                        eq        <= 1'b1;
                    end
                end

                TRIAL: begin
                    state <= INTEGRATE;
                    eq    <= 1'b0;
                end

                INTEGRATE: begin
                    if (bit_index != 3'd0) begin
                        state                  <= TRIAL;
                        bit_index              <= bit_index - 3'd1;
                        trim                   <= decided;
                        trim[bit_index - 3'd1] <= 1'b1;
                        eq                     <= 1'b1;
                    end else if (repeated || searches == 2'd3) begin
                        state <= DONE;
                        trim  <= decided;
                    end else begin
                        state     <= TRIAL;
                        searches  <= searches + 2'd1;
                        previous  <= decided;
                        bit_index <= 3'd5;
                        trim      <= 6'b100000;
                        eq        <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // Strobe the comparator half a clock into integration. It stays high
    // through the next rising edge, where its latched decision is read.
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            strobe <= 1'b0;
        else
            strobe <= (state == INTEGRATE);
    end

    assign cal   = (state != DONE);
    assign ready = (state == DONE);

endmodule
