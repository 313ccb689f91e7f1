// ============================================================================
//  calreset_tb.sv  reset and error testbench of lomvco_cal
// ============================================================================

`timescale 1ps / 1ps

module calreset_tb;

    localparam real REF_HZ       = 100.0e6;
    localparam int  SEARCH_LIMIT = 3000;     // clk_ref cycles before a search is given up

    // Band centres at the calibration voltage, a made-up curve with steps of
    // 100 to 160 MHz like the model's, highest band at code 0.
    function automatic real band_hz(input logic [2:0] band);
        case (band)
            3'd0:    return 5.83e9;
            3'd1:    return 5.67e9;
            3'd2:    return 5.52e9;
            3'd3:    return 5.38e9;
            3'd4:    return 5.25e9;
            3'd5:    return 5.13e9;
            3'd6:    return 5.02e9;
            default: return 4.92e9;
        endcase
    endfunction

    typedef enum {FOLLOWS, STOPPED, FIXED, SLOW} vco_mode_t;

    logic        clk_ref;
    logic        rst_n;
    logic        start;
    logic [11:0] target;
    logic        clk_div;
    logic [2:0]  code;
    logic        busy;
    logic        done;
    logic        error;

    vco_mode_t   mode;
    bit          ref_running;
    int          unknowns;
    int          error_misses;
    int          search_misses;
    logic [5:0]  ever_unknown;

    lomvco_cal dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .target  (target),
        .clk_div (clk_div),
        .code    (code),
        .busy    (busy),
        .done    (done),
        .error   (error)
    );

    // ------------------------------------------------------------------------
    //  Clocks
    // ------------------------------------------------------------------------

    initial begin
        clk_ref = 1'bx;
        wait (ref_running);
        clk_ref = 1'b0;
        forever #(5000) clk_ref = ~clk_ref;
    end

    // clk_div follows the code at f/16, or breaks in one of the error modes
    function automatic real div_hz();
        case (mode)
            FOLLOWS: return band_hz(code) / 16.0;
            FIXED:   return band_hz(3'd4) / 16.0;
            SLOW:    return 20.0e6;
            default: return 0.0;
        endcase
    endfunction

    initial begin
        clk_div = 1'bx;
        wait (ref_running);
        clk_div = 1'b0;
        forever begin
            if (mode == STOPPED || $isunknown(code)) begin
                #(1000);
            end else begin
                #(0.5e12 / div_hz());
                clk_div = ~clk_div;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Unknown outputs after reset
    // ------------------------------------------------------------------------

    function automatic void mark_unknowns();
        logic [5:0] outputs;
        outputs = {code, busy, done, error};
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    //  Search and its checks
    // ------------------------------------------------------------------------

    function automatic logic [11:0] count_of(real hertz);
        return 12'($rtoi(hertz * 256.0 / (16.0 * REF_HZ) + 0.5));
    endfunction

    // nearest band centre to a frequency, the pick that the search must make
    function automatic logic [2:0] nearest(real hertz);
        logic [2:0] best;
        real        distance;
        best = 3'd0;
        distance = 1.0e12;
        for (int c = 0; c < 8; c++) begin
            real gap;
            gap = band_hz(3'(c)) > hertz ? band_hz(3'(c)) - hertz : hertz - band_hz(3'(c));
            if (gap < distance) begin
                distance = gap;
                best = 3'(c);
            end
        end
        return best;
    endfunction

    task automatic run_search(input real hertz, output bit finished);
        target = count_of(hertz);
        @(negedge clk_ref) start = 1'b1;
        repeat (4) @(negedge clk_ref);
        start = 1'b0;
        finished = 1'b0;
        for (int cycle = 0; cycle < SEARCH_LIMIT && !finished; cycle++) begin
            @(negedge clk_ref);
            finished = done && !busy;
        end
    endtask

    task automatic normal_case(input string name, input real hertz);
        bit         finished;
        logic [2:0] expected;
        expected = nearest(hertz);
        mode = FOLLOWS;
        run_search(hertz, finished);
        if (!finished || error !== 1'b0 || code !== expected) begin
            search_misses++;
            $display("miss: %s, %.3f GHz: done %b error %b code %0d, expected code %0d",
                     name, hertz / 1e9, finished, error, code, expected);
        end else begin
            $display("pass: %s, %.3f GHz: code %0d", name, hertz / 1e9, code);
        end
    endtask

    task automatic error_case(input string name, input vco_mode_t broken, input int cycles_before_break);
        bit         finished;
        logic [2:0] previous;
        previous = code;
        if (cycles_before_break == 0) mode = broken;
        fork
            begin
                run_search(5.30e9, finished);
            end
            begin
                if (cycles_before_break > 0) begin
                    repeat (cycles_before_break) @(posedge clk_ref);
                    mode = broken;
                end
            end
        join
        if (!finished || error !== 1'b1 || code !== previous) begin
            error_misses++;
            $display("miss: %s: done %b error %b code %0d, expected error with code %0d",
                     name, finished, error, code, previous);
        end else begin
            $display("pass: %s: error with code %0d kept", name, code);
        end
        mode = FOLLOWS;
    endtask

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    initial begin
        mode          = FOLLOWS;
        ref_running   = 1'b0;
        unknowns      = 0;
        error_misses  = 0;
        search_misses = 0;
        ever_unknown  = '0;

        // reset with every other input unknown
        rst_n  = 1'b0;
        start  = 1'bx;
        target = 'x;
        #(20000);
        mark_unknowns();

        // inputs driven, reset released away from the clock edges
        start  = 1'b0;
        target = count_of(5.2e9);
        ref_running = 1'b1;
        repeat (4) @(posedge clk_ref);
        #(2300) rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk_ref);
            mark_unknowns();
        end
        unknowns = $countones(ever_unknown);
        $display("unknown output bits after reset: %b (code[2:0] busy done error)", ever_unknown);

        // searches that must end without error
        normal_case("middle", 5.20e9);
        normal_case("top", 5.58e9);
        normal_case("above the top band", 5.95e9);
        normal_case("bottom", 4.80e9);
        normal_case("between codes 2 and 3", 5.46e9);

        // a dead clk_div or one that does not follow the code
        error_case("clk_div stopped before the search", STOPPED, 0);
        normal_case("after a stopped clk_div", 5.40e9);
        error_case("clk_div stopped during the first window", STOPPED, 150);
        error_case("clk_div stopped during the third window", STOPPED, 800);
        normal_case("after a stop during a window", 5.00e9);
        error_case("clk_div not following the code", FIXED, 0);
        error_case("clk_div too slow to count", SLOW, 0);

        $display("unknowns = %0d", unknowns);
        $display("error_misses = %0d", error_misses);
        $display("search_misses = %0d", search_misses);
        $display("calreset finished");
        $finish;
    end

endmodule
