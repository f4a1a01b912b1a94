// Frequency against code and the drift of one code, from the model at one corner's parameters.
`timescale 1ns / 1ps

module model_curve_tb;

    logic       ring_clk, dg;
    logic [5:0] phases;
    logic [4:0] gates;

    sictap_model ring (.en(1'b1), .code(6'd0), .ring_clk(ring_clk), .p(phases), .cg(gates), .dg(dg));

    initial begin
        string path;
        real   vdd, temp_c, low, high;
        int    code, below, above;
        if (!$value$plusargs("parameters=%s", path) || !$value$plusargs("vdd=%f", vdd) ||
            !$value$plusargs("temp=%f", temp_c) || !$value$plusargs("code=%d", code)) begin
            $display("ABORT usage: +parameters=FILE +vdd=V +temp=C +code=N");
            $finish;
        end
        ring.load(path);
        ring.vdd = vdd;
        ring.temp_c = temp_c;
        for (int point = 0; point < 64; point++) $display("f %0d %.4f", point, ring.frequency_mhz(point));

        // retained code against supply (%/V) and temperature (%/K)
        ring.vdd = vdd - 0.05;
        low = ring.frequency_mhz(code);
        ring.vdd = vdd + 0.05;
        high = ring.frequency_mhz(code);
        ring.vdd = vdd;
        $write("drift %0d %.4f ", code, 100.0 * (high - low) / 0.1 / ring.frequency_mhz(code));
        ring.temp_c = temp_c - 5.0;
        low = ring.frequency_mhz(code);
        ring.temp_c = temp_c + 5.0;
        high = ring.frequency_mhz(code);
        ring.temp_c = temp_c;
        $write("%.5f ", 100.0 * (high - low) / 10.0 / ring.frequency_mhz(code));

        // d ln f / d ln I over the codes either side
        below = (code > 0) ? code - 1 : code;
        above = (code < 63) ? code + 1 : code;
        $display("%.4f", $ln(ring.frequency_mhz(above) / ring.frequency_mhz(below)) /
                         $ln(ring.tail_ua(above) / ring.tail_ua(below)));
        $finish;
    end

endmodule
