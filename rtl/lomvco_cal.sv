// ============================================================================
//  lomvco_cal.sv  band-select calibration search of lomvco
// ============================================================================

module lomvco_cal #(
    parameter int WINDOW      = 256,    // clk_ref cycles a count
    parameter int SETTLE      = 32,     // clk_ref cycles after a code change
    parameter int ACK_TIMEOUT = 8,      // clk_ref cycles for the handshake
    parameter int MIN_COUNT   = 64,
    parameter int MIN_STEP    = 12      // counts between codes 4 and 2 or 6
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] target,
    input  logic        clk_div,
    output logic [2:0]  code,
    output logic        busy,
    output logic        done,
    output logic        error
);

    // ------------------------------------------------------------------------
    //  Reset release, one synchronizer a domain
    // ------------------------------------------------------------------------

    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) div_reset_sync <= '0;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // ------------------------------------------------------------------------
    //  Window counter in clk_div
    // ------------------------------------------------------------------------

    logic        window_enable;
    logic [2:0]  enable_sync;
    logic [11:0] count;
    logic        div_enable;

    always_ff @(posedge clk_div or negedge div_rst_n)
        if (!div_rst_n) enable_sync <= '0;
        else            enable_sync <= {enable_sync[1:0], window_enable};

    assign div_enable = enable_sync[1];

    // The counter clears on the first edge of a window, so a clk_div that
    // stopped since the last search cannot leave its old count behind.
    always_ff @(posedge clk_div or negedge div_rst_n)
        if (!div_rst_n)                    count <= '0;
        else if (div_enable && !enable_sync[2]) count <= 12'd1;
        else if (div_enable && count != '1)     count <= count + 12'd1;

    // ------------------------------------------------------------------------
    //  Acknowledge and start in clk_ref
    // ------------------------------------------------------------------------

    logic [1:0] ack_sync;
    logic [2:0] start_sync;
    logic       ack;
    logic       start_rise;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ack_sync   <= '0;
            start_sync <= '0;
        end else begin
            ack_sync   <= {ack_sync[0], div_enable};
            start_sync <= {start_sync[1:0], start};
        end

    assign ack        = ack_sync[1];
    assign start_rise = start_sync[1] && !start_sync[2];

    // ------------------------------------------------------------------------
    //  Decisions on a closed window
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SETTLING, OPEN, CLOSING} state_t;

    state_t      state;
    logic [7:0]  timer;
    logic [1:0]  step;
    logic [2:0]  saved_code;
    logic        above_valid, below_valid;
    logic [2:0]  above_code,  below_code;
    logic [11:0] above_count, below_count;

    logic        at_or_above;
    logic [11:0] first_count;
    logic [11:0] first_step;
    logic        bad_count;
    logic        next_above_valid, next_below_valid;
    logic [2:0]  next_above_code,  next_below_code;
    logic [11:0] next_above_count, next_below_count;
    logic        above_nearer;
    logic [2:0]  picked;

    assign at_or_above = count >= target;

    // The first window's count sits on the side of the target that set b2.
    assign first_count = code[2] ? above_count : below_count;
    assign first_step  = count > first_count ? count - first_count : first_count - count;
    assign bad_count   = count < 12'(MIN_COUNT) || (step == 2'd1 && first_step < 12'(MIN_STEP));

    assign next_above_valid = above_valid || at_or_above;
    assign next_below_valid = below_valid || !at_or_above;
    assign next_above_code  = at_or_above ? code  : above_code;
    assign next_above_count = at_or_above ? count : above_count;
    assign next_below_code  = at_or_above ? below_code  : code;
    assign next_below_count = at_or_above ? below_count : count;

    assign above_nearer = next_above_count - target <= target - next_below_count;

    always_comb
        if (!next_below_valid)     picked = next_above_code;
        else if (!next_above_valid) picked = next_below_code;
        else                        picked = above_nearer ? next_above_code : next_below_code;

    // ------------------------------------------------------------------------
    //  Search
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            step          <= '0;
            code          <= 3'd4;
            saved_code    <= 3'd4;
            window_enable <= 1'b0;
            above_valid   <= 1'b0;
            below_valid   <= 1'b0;
            above_code    <= '0;
            below_code    <= '0;
            above_count   <= '0;
            below_count   <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            case (state)

                IDLE:
                    if (start_rise) begin
                        state       <= SETTLING;
                        timer       <= '0;
                        step        <= '0;
                        saved_code  <= code;
                        code        <= 3'd4;
                        above_valid <= 1'b0;
                        below_valid <= 1'b0;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        error       <= 1'b0;
                    end

                SETTLING:
                    if (timer == 8'(SETTLE - 1)) begin
                        state         <= OPEN;
                        timer         <= '0;
                        window_enable <= 1'b1;
                    end else begin
                        timer <= timer + 8'd1;
                    end

                OPEN:
                    if (timer == 8'(ACK_TIMEOUT - 1) && !ack) begin
                        state         <= IDLE;
                        window_enable <= 1'b0;
                        code          <= saved_code;
                        busy          <= 1'b0;
                        done          <= 1'b1;
                        error         <= 1'b1;
                    end else if (timer == 8'(WINDOW - 1)) begin
                        state         <= CLOSING;
                        timer         <= '0;
                        window_enable <= 1'b0;
                    end else begin
                        timer <= timer + 8'd1;
                    end

                // The count is read only once the acknowledge has fallen, when
                // the counter in clk_div has stopped.
                CLOSING:
                    if (ack && timer == 8'(ACK_TIMEOUT - 1)) begin
                        state <= IDLE;
                        code  <= saved_code;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                    end else if (ack) begin
                        timer <= timer + 8'd1;
                    end else if (bad_count) begin
                        state <= IDLE;
                        code  <= saved_code;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                    end else begin
                        above_valid <= next_above_valid;
                        below_valid <= next_below_valid;
                        above_code  <= next_above_code;
                        below_code  <= next_below_code;
                        above_count <= next_above_count;
                        below_count <= next_below_count;
                        timer       <= '0;
                        step        <= step + 2'd1;
                        state       <= SETTLING;

                        // Three successive-approximation windows, and a fourth
                        // at code 0 only when every count fell below the target.
                        case (step)
                            2'd0: code <= {at_or_above, 2'b10};
                            2'd1: code <= {code[2], at_or_above, 1'b1};
                            default:
                                if (step == 2'd2 && !next_above_valid) begin
                                    code <= 3'd0;
                                end else begin
                                    state <= IDLE;
                                    code  <= picked;
                                    busy  <= 1'b0;
                                    done  <= 1'b1;
                                end
                        endcase
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
