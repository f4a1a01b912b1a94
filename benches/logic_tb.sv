// Self-checking bench of the trim search against the real-number model of the ring.
`timescale 1ns / 1ps

module logic_tb;

    localparam real TARGET_MHZ      = 250.0;
    localparam real FAST_TARGET_MHZ = 400.0;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       en      = 1'b1;
    logic       range   = 1'b0;
    logic       ring_clk;
    logic [5:0] code;
    logic       busy, done, error;
    logic [5:0] phases;
    logic [4:0] gates;
    logic       drain;

    int failures = 0;
    int cases    = 0;
    int searches = 0;

    sictap_trim dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .en(en), .range(range), .ring_clk(ring_clk),
        .code(code), .busy(busy), .done(done), .error(error)
    );

    sictap_model ring (
        .en(en), .code(code), .ring_clk(ring_clk), .p(phases), .cg(gates), .dg(drain)
    );

    bit ref_running = 1'b1;

    always #32 if (ref_running) clk_ref = ~clk_ref;   // 15.625 MHz
    always @(posedge busy) searches++;

    // ---- CHECKS ----
    task automatic check(input bit condition, input string what);
        cases++;
        if (!condition) begin
            failures++;
            $display("MISS %s (code %0d busy %0d done %0d error %0d)", what, code, busy, done, error);
        end else begin
            $display("pass %s", what);
        end
    endtask

    function automatic real distance(input real frequency, input real target);
        return (frequency > target) ? frequency - target : target - frequency;
    endfunction

    // The found code may trail the model's best code by the window's resolution:
    // one count in 256 on each of the two trials that the search compares.
    function automatic bit nearest(input int found, input real target);
        real best = 1e9;
        for (int trial = 0; trial < 64; trial++) begin
            if (distance(ring.frequency_mhz(trial), target) < best) best = distance(ring.frequency_mhz(trial), target);
        end
        return distance(ring.frequency_mhz(found), target) <= best + 2.0 * target / 256.0;
    endfunction

    function automatic int best_code(input real target);
        int  best = 0;
        for (int trial = 1; trial < 64; trial++) begin
            if (distance(ring.frequency_mhz(trial), target) < distance(ring.frequency_mhz(best), target)) best = trial;
        end
        return best;
    endfunction

    // Moves the model's ring so that the given code runs at frequency.
    task automatic place_ring(input int at_code, input real frequency);
        ring.freq_scale = 1.0;
        ring.freq_scale = frequency / ring.frequency_mhz(at_code);
    endtask

    task automatic search_once;
        start = 1'b1;
        wait (busy);
        wait (!busy);
        #200;
        start = 1'b0;
        #200;
    endtask

    // ---- RESET TEST ----
    // Every output bit is sampled every 8 ns for 4 us after rst_n rises, and a bit that
    // is ever x or z counts once.
    int reset_unknowns = 0;

    task automatic reset_pulse(input string what);
        logic [8:0] unknown = '0;
        logic [8:0] outputs;
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        repeat (500) begin
            #8;
            outputs = {code, busy, done, error};
            for (int bit_index = 0; bit_index < 9; bit_index++) begin
                if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
            end
        end
        reset_unknowns += $countones(unknown);
        check(unknown == '0, $sformatf("all outputs known after reset, %s", what));
    endtask

    // ---- SEQUENCE ----
    real        fb_list [5] = '{172.0, 186.0, 236.6, 237.4, 249.9};
    logic [5:0] kept;

    initial begin
        ring.stopped = 1'b1;
        #100;
        reset_pulse("ring stopped");
        ring.stopped = 1'b0;
        #2_000;
        reset_pulse("ring running");
        check(code == 6'd32 && !busy && !done && !error, "reset gives code 32, idle");

        // review frequencies, fb taken at code 0
        foreach (fb_list[index]) begin
            place_ring(0, fb_list[index]);
            search_once();
            check(done && !error && nearest(code, TARGET_MHZ),
                  $sformatf("fb %.1f MHz ends on code %0d, model's best %0d", fb_list[index], code, best_code(TARGET_MHZ)));
        end

        // both ends of the range
        place_ring(63, 249.0);
        search_once();
        check(done && !error && code == 6'd63, $sformatf("f(63) 249.0 MHz ends on code 63 (found %0d)", code));
        place_ring(0, 251.0);
        search_once();
        check(done && !error && code == 6'd0, $sformatf("f(0) 251.0 MHz ends on code 0 (found %0d)", code));
        place_ring(63, 252.5);
        search_once();
        check(done && !error && nearest(code, TARGET_MHZ), $sformatf("f(63) 252.5 MHz ends near the top, code %0d", code));
        kept = code;

        // stopped ring
        ring.stopped = 1'b1;
        search_once();
        check(error && !done && code == kept, "stopped ring gives error, retention kept");
        ring.stopped = 1'b0;

        // clk_ref stopped: nothing starts, the retained code stays out
        ref_running = 1'b0;
        place_ring(0, 200.0);
        start = 1'b1;
        #100_000;
        check(!busy && !done && code == kept, "clk_ref stopped holds the retained code");
        ref_running = 1'b1;
        wait (busy);
        wait (!busy);
        #200 start = 1'b0;
        #200;
        check(done && !error && nearest(code, TARGET_MHZ), "search runs once clk_ref returns");

        // start held high: one search per assertion
        place_ring(0, 186.0);
        searches = 0;
        start = 1'b1;
        wait (busy);
        wait (!busy);
        #100 kept = code;
        #200_000;
        check(searches == 1 && !busy && done && code == kept, "start held high searches once");
        en = 1'b0;
        #10_000 en = 1'b1;
        #2_000;
        check(searches == 1 && !busy && code == kept, "wake with start held high keeps the retained code");
        start = 1'b0;
        #1_000;

        // en dropped in mid-search, then woken
        place_ring(0, 236.6);
        start = 1'b1;
        #40_000;
        check(busy, "search running before power-down");
        en = 1'b0;
        #1;
        check(!busy && code == kept, "power-down aborts the search at once");
        #1_000_000;
        searches = 0;
        en = 1'b1;
        #200_000;
        check(searches == 0 && !busy && code == kept, "wake after an aborted search keeps the retained code");
        start = 1'b0;
        #1_000;
        search_once();
        check(done && nearest(code, TARGET_MHZ), "a new assertion searches again");

        // 400 MHz range
        range = 1'b1;
        place_ring(25, 400.0);
        search_once();
        check(done && !error && nearest(code, FAST_TARGET_MHZ),
              $sformatf("400 MHz range ends on code %0d, model's best %0d", code, best_code(FAST_TARGET_MHZ)));
        range = 1'b0;

        $display("reset_unknowns %0d", reset_unknowns);
        $display("cases %0d failures %0d", cases, failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("TIMEOUT");
        $finish;
    end

endmodule
