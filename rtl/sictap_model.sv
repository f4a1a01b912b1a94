// Real-number model of the Sictap ring, its twelve phases and the gate pulses.
`timescale 1ns / 1ps

module sictap_model (
    input  logic       en,
    input  logic [5:0] code,
    output logic       ring_clk,
    output logic [5:0] p,
    output logic [4:0] cg,
    output logic       dg
);

    // ---- OPERATING POINT ----
    real vdd = 1.8;
    real temp_c = 27.0;
    real freq_scale = 1.0;
    bit  stopped = 1'b0;

    // ---- PARAMETERS ----
    // Defaults are the model bench's at the typical corner. The bit currents are taken
    // before the droop of the tail node, which takes a little from every unit as the code rises.
    real tail_base_ua      = 410.744;   // code 0
    real tail_bit_ua [6]   = '{5.922, 11.843, 23.684, 47.358, 94.688, 189.319};
    real tail_droop_per_ua = 5.112e-5;
    real k_mhz_per_ua      = 0.4006;    // starved delay 1/(k I) at the tangent
    real t_fixed_ns        = 0.5523;    // unstarved rise, from the tangent
    real tangent_ua        = 561.195;   // tail current where the tangent touches
    real bend_per_ns       = 0.09427;   // departure from the tangent, square term
    real curl_per_ns2      = -0.01151;  // and cube term
    real vdd_fit           = 1.8;       // point of the supply and temperature terms
    real temp_fit          = 27.0;
    real supply_per_v      = 0.5006;    // d ln f / d VDD
    real temp_per_c        = -8.44e-4;  // d ln f / d T
    real cg_rise_ns        = 0.689;     // P(k-1) rising to CGk rising
    real cg_fall_ns        = 0.659;     // Pk rising to CGk falling
    real dg_fall_ns        = 0.653;     // P0 rising to DG falling
    real dg_rise_ns        = 0.693;     // P5 rising to DG rising

    // ---- FREQUENCY LAW ----
    function automatic real tail_ua(input int code_value);
        real units;
        units = 0.0;
        for (int b = 0; b < 6; b++) begin
            if (code_value[b]) units += tail_bit_ua[b];
        end
        return tail_base_ua + units / (1.0 + tail_droop_per_ua * units);
    endfunction

    // The period falls less than 1/I toward high codes, as the tail and header leave
    // saturation for part of each edge. The law is the tangent t_fixed + 1/(k I) at
    // tangent_ua, bent by a square and a cube of the starved delay's distance from there.
    function automatic real frequency_mhz(input int code_value);
        real starved_ns;
        real away_ns;
        real period_ns;
        if (stopped || en !== 1'b1) return 0.0;
        starved_ns = 1000.0 / (k_mhz_per_ua * tail_ua(code_value));
        away_ns    = starved_ns - 1000.0 / (k_mhz_per_ua * tangent_ua);
        period_ns  = t_fixed_ns + starved_ns
                   + bend_per_ns * away_ns ** 2
                   + curl_per_ns2 * away_ns ** 3;
        return freq_scale * (1000.0 / period_ns)
            * $exp(supply_per_v * (vdd - vdd_fit) + temp_per_c * (temp_c - temp_fit));
    endfunction

    // ---- RING ----
    // The ring steps one twelfth of its period at a time, so a new code, supply or
    // temperature takes effect within T/12.
    int slot = -1;   // -1 while stopped

    always begin : oscillate
        real f;
        f = frequency_mhz(code);
        if (f > 0.0) begin
            slot = (slot + 1) % 12;
            #(1000.0 / (12.0 * f));
        end else begin
            slot = -1;
            #1;
        end
    end

    for (genvar k = 0; k < 6; k++) begin : phase
        assign p[k] = slot >= 0 && (slot + 12 - k) % 12 < 6;
    end

    assign ring_clk = p[0];

    // ---- GATES ----
    // Each path edge is a transport delay of the phase that starts it. CGk rises on
    // P(k-1) rising and falls on Pbk falling, and DG falls on P0 rising and rises on P5 rising.
    logic [5:0] lead  = '0;
    logic [5:0] trail = '0;
    logic       drain_open  = 1'b0;
    logic       drain_close = 1'b0;

    always @(p) begin
        lead        <= #(cg_rise_ns) p;
        trail       <= #(cg_fall_ns) p;
        drain_open  <= #(dg_fall_ns) p[0];
        drain_close <= #(dg_rise_ns) p[5];
    end

    for (genvar k = 1; k <= 5; k++) begin : gate
        assign cg[k-1] = en === 1'b1 && lead[k-1] && !trail[k];
    end

    assign dg = !(en === 1'b1 && drain_open && !drain_close);

    // ---- PARAMETER FILE ----
    // One "name value" pair a line, as the model bench writes them.
    task automatic load(input string path);
        int    file;
        int    number;
        int    fields;
        string line;
        string name;
        string rest;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sictap_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if (blank(line)) continue;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2) $fatal(1, "sictap_model: %s line %0d is not a name and a number: %s", path, number, line);
            if (name == "tail_base_ua")            tail_base_ua = value;
            else if (name == "tail_bit0_ua")       tail_bit_ua[0] = value;
            else if (name == "tail_bit1_ua")       tail_bit_ua[1] = value;
            else if (name == "tail_bit2_ua")       tail_bit_ua[2] = value;
            else if (name == "tail_bit3_ua")       tail_bit_ua[3] = value;
            else if (name == "tail_bit4_ua")       tail_bit_ua[4] = value;
            else if (name == "tail_bit5_ua")       tail_bit_ua[5] = value;
            else if (name == "tail_droop_per_ua")  tail_droop_per_ua = value;
            else if (name == "k_mhz_per_ua")       k_mhz_per_ua = value;
            else if (name == "t_fixed_ns")         t_fixed_ns = value;
            else if (name == "tangent_ua")         tangent_ua = value;
            else if (name == "bend_per_ns")        bend_per_ns = value;
            else if (name == "curl_per_ns2")       curl_per_ns2 = value;
            else if (name == "vdd_fit")            vdd_fit = value;
            else if (name == "temp_fit")           temp_fit = value;
            else if (name == "supply_per_v")       supply_per_v = value;
            else if (name == "temp_per_c")         temp_per_c = value;
            else if (name == "cg_rise_ns")         cg_rise_ns = value;
            else if (name == "cg_fall_ns")         cg_fall_ns = value;
            else if (name == "dg_fall_ns")         dg_fall_ns = value;
            else if (name == "dg_rise_ns")         dg_rise_ns = value;
            else $fatal(1, "sictap_model: %s line %0d: unknown parameter %s", path, number, name);
        end
        $fclose(file);
    endtask

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

endmodule
