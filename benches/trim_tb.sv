// Drives the trim search against a ring whose frequency the analog simulation supplies.
`timescale 1ns / 1ps

module trim_tb;

    localparam real REF_HALF_NS = 32.0;         // 15.625 MHz
    localparam int  STDIN       = 32'h8000_0000;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       start    = 1'b0;
    logic       en       = 1'b1;
    logic       range    = 1'b0;                // +range=1 for the 400 MHz range
    logic       ring_clk = 1'b0;
    logic [5:0] code;
    logic       busy, done, error;

    real ring_half_ns = 0.0;                    // 0 while the ring is stopped

    sictap_trim dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .en(en), .range(range), .ring_clk(ring_clk),
        .code(code), .busy(busy), .done(done), .error(error)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // ---- RING ----
    always begin
        if (ring_half_ns > 0.0) begin
            #(ring_half_ns) ring_clk = ~ring_clk;
        end else begin
            #1 ring_clk = ring_clk;
        end
    end

    // Every new code is sent out and its frequency (MHz, 0 for a stopped ring) read back.
    task automatic ask_frequency;
        real    frequency_mhz;
        integer fields;
        $display("CODE %0d", code);
        $fflush();
        fields = $fscanf(STDIN, "%f", frequency_mhz);
        if (fields != 1) begin
            $display("ABORT no frequency for code %0d", code);
            $finish;
        end
        ring_half_ns = (frequency_mhz > 0.0) ? 500.0 / frequency_mhz : 0.0;
    endtask

    always @(code) begin
        if (!$isunknown(code)) ask_frequency();
    end

    // ---- SEQUENCE ----
    initial begin
        if ($test$plusargs("range=1")) range = 1'b1;
        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #300 start = 1'b1;
        fork
            begin
                wait (done || error);
                #1000;
                $display("RESULT %0d %0d %0d %0d", code, busy, done, error);
            end
            begin
                #2_000_000;
                $display("RESULT %0d %0d %0d %0d timeout", code, busy, done, error);
            end
        join_any
        $fflush();
        $finish;
    end

endmodule
