// Runs the trim search against the model's ring at one operating point.
`timescale 1ns / 1ps

module model_tb;

    localparam real REF_HALF_NS = 32.0;         // 15.625 MHz

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       en      = 1'b1;
    logic [5:0] code;
    logic       busy, done, error;
    logic       ring_clk;
    logic [5:0] p;
    logic [4:0] cg;
    logic       dg;

    sictap_trim dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .en(en), .range(1'b0), .ring_clk(ring_clk),
        .code(code), .busy(busy), .done(done), .error(error)
    );

    sictap_model ring (
        .en(en), .code(code), .ring_clk(ring_clk), .p(p), .cg(cg), .dg(dg)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // ---- SEQUENCE ----
    initial begin
        string path;
        real   vdd;
        real   temp_c;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model_tb: +params=FILE is missing");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: +vdd= is missing");
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "model_tb: +temp= is missing");
        ring.load(path);
        ring.vdd = vdd;
        ring.temp_c = temp_c;

        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #300 start = 1'b1;
        fork
            begin
                wait (done || error);
                #1000;
                $display("RESULT code %0d done %0d error %0d busy %0d model_mhz %.4f",
                    code, done, error, busy, ring.frequency_mhz(code));
            end
            begin
                #2_000_000;
                $display("RESULT timeout code %0d done %0d error %0d", code, done, error);
            end
        join_any
        $finish;
    end

endmodule
