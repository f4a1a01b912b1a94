// Trim search of the Sictap ring against the 15.625 MHz reference, with always-on code retention.
`timescale 1ns / 1ps

module sictap_trim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       range,         // 1 for the 400 MHz range
    input  logic       ring_clk,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       error
);

    localparam int GRAY_BITS   = 10;
    localparam int WINDOW      = 256;   // clk_ref cycles, 16.384 us
    localparam int WINDOW_FAST = 160;   // 10.24 us, so 400 MHz also counts 256
    localparam int SETTLE      = 8;
    localparam int TARGET      = 256;   // ring/16 counts in a window at 250 MHz
    localparam int MIN_COUNT   = 64;
    localparam logic [5:0] RESET_CODE = 6'd32;

    // ---- REFERENCE CLOCK ISOLATION ----
    // The clock stops at the pin in power-down, so no flop on it toggles there.
    logic clk;

    sky130_fd_sc_hd__lpflow_inputiso0p_1 clk_iso (
`ifdef USE_POWER_PINS
        .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0),
`endif
        .X(clk), .A(clk_ref), .SLEEP(~en)
    );

    // ---- RING COUNTER CLOCK GATE ----
    // Outside a search the counter's clock is stopped, because at the ring's rate it
    // would draw about 0.2 mW while the gates run. The request from the clk_ref domain
    // passes two flops before the gate's latch, so the latch never samples it mid-edge.
    logic count_request;
    logic count_meta, count_enable;
    logic count_clk;

    always_ff @(posedge ring_clk or negedge rst_n) begin
        if (!rst_n) begin
            count_meta   <= 1'b0;
            count_enable <= 1'b0;
        end else begin
            count_meta   <= count_request;
            count_enable <= count_meta;
        end
    end

    sky130_fd_sc_hd__dlclkp_1 count_gate (
`ifdef USE_POWER_PINS
        .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0),
`endif
        .GCLK(count_clk), .GATE(count_enable), .CLK(ring_clk)
    );

    // ---- RING DOMAIN: DIVIDE BY 16, GRAY COUNT ----
    // The terminal count is registered a cycle early, so the count registers' load
    // enable comes straight from a flop at 400 MHz.
    logic [3:0]           prescale;
    logic                 prescale_last;
    logic [GRAY_BITS-1:0] ring_bin;
    logic [GRAY_BITS-1:0] ring_gray;

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            prescale      <= '0;
            prescale_last <= 1'b0;
            ring_bin      <= '0;
            ring_gray     <= '0;
        end else begin
            prescale      <= prescale + 4'd1;
            prescale_last <= (prescale == 4'd14);
            if (prescale_last) begin
                ring_bin  <= ring_bin + 1'b1;
                ring_gray <= (ring_bin + 1'b1) ^ ((ring_bin + 1'b1) >> 1);
            end
        end
    end

    // ---- SEARCH RESET ----
    // en low aborts a search at once; the release is synchronised to the gated clock.
    logic run_meta, run;
    wire  search_clear_n = rst_n & en;

    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run      <= run_meta;
        end
    end

    // ---- SYNCHRONISERS ----
    logic                 start_meta, start_sync;
    logic [GRAY_BITS-1:0] gray_meta, gray_sync;
    logic                 search_clk;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
        end
    end

    // The count is read only in a window, which begins eight cycles into a search.
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= ring_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [GRAY_BITS-1:0] gray_to_bin(input logic [GRAY_BITS-1:0] gray);
        logic [GRAY_BITS-1:0] bin;
        bin[GRAY_BITS-1] = gray[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
        return bin;
    endfunction

    // ---- SEARCH ----
    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t               state;
    logic [8:0]           timer;
    logic [GRAY_BITS-1:0] window_start;
    logic [5:0]           trial;
    logic [5:0]           accum;
    logic [2:0]           bit_index;     // bit under trial; 7 marks the extra window at code 0
    logic                 kept_any, rejected_any;
    logic [5:0]           last_kept, last_rejected;
    logic [GRAY_BITS-1:0] dist_kept, dist_rejected;
    logic                 armed;         // start was seen low since the last search began
    logic [5:0]           retained;

    wire [8:0]           window_last  = range ? 9'(WINDOW_FAST - 1) : 9'(WINDOW - 1);
    wire [GRAY_BITS-1:0] window_count = gray_to_bin(gray_sync) - window_start;
    wire                 at_or_below  = window_count <= GRAY_BITS'(TARGET);
    wire                 last_trial   = (bit_index == 3'd0) || (bit_index == 3'd7);
    wire                 need_code0   = last_trial && (bit_index == 3'd0) && !kept_any && !at_or_below;

    // Nearer of the bracketing pair, with this window's result folded in
    logic [5:0]           kept_final, rejected_final;
    logic [GRAY_BITS-1:0] dist_kept_final, dist_rejected_final;
    logic                 kept_final_any, rejected_final_any;

    always_comb begin
        kept_final          = last_kept;
        rejected_final      = last_rejected;
        dist_kept_final     = dist_kept;
        dist_rejected_final = dist_rejected;
        kept_final_any      = kept_any;
        rejected_final_any  = rejected_any;
        if (at_or_below) begin
            kept_final      = trial;
            dist_kept_final = GRAY_BITS'(TARGET) - window_count;
            kept_final_any  = 1'b1;
        end else begin
            rejected_final      = trial;
            dist_rejected_final = window_count - GRAY_BITS'(TARGET);
            rejected_final_any  = 1'b1;
        end
    end

    wire [5:0] nearer = !kept_final_any     ? rejected_final :
                        !rejected_final_any ? kept_final :
                        (dist_rejected_final < dist_kept_final) ? rejected_final : kept_final;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            retained <= RESET_CODE;
            armed    <= 1'b1;
            done     <= 1'b0;
            error    <= 1'b0;
        end else begin
            if (!start_sync) armed <= 1'b1;
            if (run && state == IDLE && start_sync && armed) begin
                armed <= 1'b0;
                done  <= 1'b0;
                error <= 1'b0;
            end
            if (run && state == COUNTING && timer == window_last) begin
                if (window_count < GRAY_BITS'(MIN_COUNT)) begin
                    error <= 1'b1;
                end else if (last_trial && !need_code0) begin
                    retained <= nearer;
                    done     <= 1'b1;
                end
            end
        end
    end

    // ---- SEARCH CLOCK GATE ----
    // Idle, the search registers would only reload their own values, so their clock
    // runs during a search and on the edge that starts one.
    wire search_enable = (state != IDLE) || (start_sync && armed);

    sky130_fd_sc_hd__dlclkp_1 search_gate (
`ifdef USE_POWER_PINS
        .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0),
`endif
        .GCLK(search_clk), .GATE(search_enable), .CLK(clk)
    );

    always_ff @(posedge search_clk or negedge run) begin
        if (!run) begin
            state         <= IDLE;
            timer         <= '0;
            window_start  <= '0;
            trial         <= '0;
            accum         <= '0;
            bit_index     <= 3'd5;
            kept_any      <= 1'b0;
            rejected_any  <= 1'b0;
            last_kept     <= '0;
            last_rejected <= '0;
            dist_kept     <= '0;
            dist_rejected <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync && armed) begin
                        state        <= SETTLING;
                        timer        <= '0;
                        accum        <= '0;
                        trial        <= 6'b100000;
                        bit_index    <= 3'd5;
                        kept_any     <= 1'b0;
                        rejected_any <= 1'b0;
                    end
                end

                SETTLING: begin
                    timer <= timer + 9'd1;
                    if (timer == 9'(SETTLE - 1)) begin
                        state        <= COUNTING;
                        timer        <= '0;
                        window_start <= gray_to_bin(gray_sync);
                    end
                end

                COUNTING: begin
                    timer <= timer + 9'd1;
                    if (timer == window_last) begin
                        timer         <= '0;
                        last_kept     <= kept_final;
                        last_rejected <= rejected_final;
                        dist_kept     <= dist_kept_final;
                        dist_rejected <= dist_rejected_final;
                        kept_any      <= kept_final_any;
                        rejected_any  <= rejected_final_any;
                        if (at_or_below) accum <= trial;

                        if (window_count < GRAY_BITS'(MIN_COUNT)) begin
                            state <= IDLE;
                        end else if (need_code0) begin
                            bit_index <= 3'd7;
                            trial     <= 6'd0;
                            state     <= SETTLING;
                        end else if (last_trial) begin
                            state <= IDLE;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            trial     <= (at_or_below ? trial : accum) | (6'd1 << (bit_index - 3'd1));
                            state     <= SETTLING;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ---- OUTPUTS ----
    assign busy = (state != IDLE);
    assign code = busy ? trial : retained;

    always_ff @(posedge clk or negedge run) begin
        if (!run) count_request <= 1'b0;
        else      count_request <= busy;
    end

endmodule
