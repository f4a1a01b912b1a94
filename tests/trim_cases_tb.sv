// Self-checking cases of the trim search against an ideal ring f = fb (1 + code / 70).
`timescale 1ns / 1ps

module trim_cases_tb;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       start    = 1'b0;
    logic       en       = 1'b1;
    logic       ring_clk = 1'b0;
    logic [5:0] code;
    logic       busy, done, error;

    real fb_mhz = 186.0;                        // 0 stops the ring
    int  failures = 0;
    int  searches = 0;
    int  cases = 0;

    sictap_trim dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .en(en), .ring_clk(ring_clk),
        .code(code), .busy(busy), .done(done), .error(error)
    );

    always #32 clk_ref = ~clk_ref;
    always @(posedge busy) searches++;

    function automatic real ring_mhz(input int trial);
        return fb_mhz * (1.0 + trial / 70.0);
    endfunction

    always begin
        if (fb_mhz > 0.0) #(500.0 / ring_mhz(code)) ring_clk = ~ring_clk;
        else #1 ring_clk = ring_clk;
    end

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

    // Best code by distance from 250 MHz; either code of a near tie is accepted.
    function automatic bit nearest(input int found);
        real best = 1e9;
        for (int trial = 0; trial < 64; trial++) begin
            real distance = (ring_mhz(trial) > 250.0) ? ring_mhz(trial) - 250.0 : 250.0 - ring_mhz(trial);
            if (distance < best) best = distance;
        end
        begin
            real own = (ring_mhz(found) > 250.0) ? ring_mhz(found) - 250.0 : 250.0 - ring_mhz(found);
            return own <= best + 250.0 / 256.0;
        end
    endfunction

    task automatic search_once;
        start = 1'b1;
        wait (busy);
        wait (!busy);
        #200;
        start = 1'b0;
        #200;
    endtask

    // ---- SEQUENCE ----
    real fb_list [7] = '{172.0, 186.0, 236.6, 237.4, 249.9, 140.0, 200.0};
    logic [5:0] kept;

    initial begin
        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #200;
        check(code == 6'd32 && !busy && !done && !error, "reset gives code 32, idle");

        // end rule at the review's frequencies
        foreach (fb_list[index]) begin
            fb_mhz = fb_list[index];
            search_once();
            check(done && !error && nearest(code), $sformatf("fb %.1f MHz ends on the nearer code", fb_mhz));
        end
        kept = code;

        // stopped ring
        fb_mhz = 0.0;
        search_once();
        check(error && !done && code == kept, "stopped ring gives error, retention kept");

        // start held high: one search per assertion
        fb_mhz = 186.0;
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

        // power-down in mid-search
        fb_mhz = 236.6;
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
        check(done && nearest(code), "a new assertion searches again");

        $display("cases %0d failures %0d", cases, failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("TIMEOUT");
        $finish;
    end

endmodule
