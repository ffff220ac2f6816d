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
    // The other codes follow a Gray cycle. Every transition flips one bit, so
    // cal and ready, decoded from the state, do not glitch. The attribute
    // keeps yosys from recoding the state.
    typedef enum logic [2:0] {
        SETTLE          = 3'b000,
        TRIAL           = 3'b001,
        INTEGRATE       = 3'b011,
        FOUND_TRIAL     = 3'b010,
        FOUND_INTEGRATE = 3'b110,
        ABOVE_TRIAL     = 3'b100,
        ABOVE_INTEGRATE = 3'b101,
        DONE            = 3'b111
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [1:0] settle_count;
    logic [2:0] bit_index;
    logic [5:0] found;
    logic       found_too_high;
    logic [1:0] retries;
    logic       confirmed;
    logic       integrating;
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

    // Keep the found code if it decides low and the code above it decides
    // high. Code 0 stands even if it decides high, because no code lies
    // below it, and code 63 has no code above. Both trials still run at the
    // ends of the range, so that every search takes the same 16 clocks.
    assign confirmed = !found_too_high && (cmp || found == 6'd63);

    // Run the settling count, the search and its confirmation
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= SETTLE;
            settle_count   <= 2'd0;
            bit_index      <= 3'd0;
            trim           <= 6'd0;
            found          <= 6'd0;
            found_too_high <= 1'b0;
            retries        <= 2'd0;
            eq             <= 1'b0;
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

                // cmp high means the OTA output rose above the diode node,
                // so the trial code is too high and its bit is cleared.
                INTEGRATE: begin
                    if (cmp)
                        trim[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state <= FOUND_TRIAL;
                        eq    <= 1'b1;
                    end else begin
                        state                  <= TRIAL;
                        bit_index              <= bit_index - 3'd1;
                        trim[bit_index - 3'd1] <= 1'b1;
                        eq                     <= 1'b1;
                    end
                end

                // Decide the found code again
                FOUND_TRIAL: begin
                    state <= FOUND_INTEGRATE;
                    found <= trim;
                    eq    <= 1'b0;
                end

                FOUND_INTEGRATE: begin
                    state          <= ABOVE_TRIAL;
                    found_too_high <= cmp && (found != 6'd0);
                    if (found != 6'd63)
                        trim <= found + 6'd1;
                    eq <= 1'b1;
                end

                // Decide the code above it
                ABOVE_TRIAL: begin
                    state <= ABOVE_INTEGRATE;
                    eq    <= 1'b0;
                end

                // A reference still settling moves the code during the
                // search. Search again at once if the code fails either
                // check, but keep the fourth search's code whatever its
                // checks say, so that the regulator always starts.
                ABOVE_INTEGRATE: begin
                    if (confirmed || retries == 2'd3) begin
                        state <= DONE;
                        trim  <= found;
                    end else begin
                        state     <= TRIAL;
                        retries   <= retries + 2'd1;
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
    assign integrating = (state == INTEGRATE) || (state == FOUND_INTEGRATE) || (state == ABOVE_INTEGRATE);

    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            strobe <= 1'b0;
        else
            strobe <= integrating;
    end

    assign cal   = (state != DONE);
    assign ready = (state == DONE);

endmodule
