// ----------------------------------------------------------------------------
// kawvo_cal.sv: start-up band search of the Kawvo VCO
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module kawvo_cal #(
    // settle after a code change: the tank's amplitude recovers in ~5 ns; 4 cycles
    // (400 ns) leave the counter clear 3 cycles (the ack path needs 2)
    parameter int SETTLE_CYC = 4,
    // close timeout: gate_s2 falls within 2 div_clk periods, ack_s2 2 gclk edges
    // later; 4 cycles pass any div_clk above 10 MHz (100 MHz expected); slower: error
    parameter int CLOSE_TO = 4
) (
    input  wire       clk_ref,   // 10 MHz reference
    input  wire       rst_n,     // asynchronous reset, active low
    input  wire       pd,        // power-down, asynchronous
    input  wire       cal_start, // start request (level)
    input  wire       div_clk,   // VCO / 4, about 100 MHz
    input  wire [1:0] win,       // window 16/32/64/128 reference cycles
    output wire [3:0] code,      // bank code, 1 = capacitor in
    output wire       busy,
    output wire       done,
    output wire       error
);

    // reference clock gate (kit ICG dlclkp: GCLK = CLK & L, L open while CLK is low):
    // en changes while CLK is high, so no partial pulse; en is low in pd, otherwise
    // high only while there is work; cal_s1 has the 50 ns high phase to resolve
    wire gclk;
    wire en;

    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .GCLK (gclk),
        .GATE (en),
        .CLK  (clk_ref)
    );

    // reset: asynchronous assert, release synchronised to gclk (2 flops)
    logic rst_s1, rst_s2;
    wire  rst_i_n = rst_s2;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

    // pd capture: pd_flag set asynchronously by pd (however short, clock stopped or
    // not) and by reset; cleared by the FSM once acted on; set dominates
    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,  // clock stopped unless cal_start or pd_flag
        S_WLOW   = 3'd1,  // wait for cal_start low and pd event cleared
        S_SETTLE = 3'd2,  // code changed; counter cleared (except step 5)
        S_WINDOW = 3'd3,  // gate open for W cycles
        S_CLOSE  = 3'd4,  // gate closed; wait for ack low (timeout)
        S_EVAL   = 3'd5,  // read the stable count, decide
        S_FINISH = 3'd6,  // success: code final; busy falls next
        S_ABORT  = 3'd7   // error: old code loaded; busy falls next
    } state_t;

    state_t     state;
    logic       pd_flag;
    logic       pd_s1, pd_s2;
    wire        pd_set = pd | ~rst_n;
    wire        pd_flag_clr = (state == S_WLOW) && pd_s2;

    always_ff @(posedge gclk or posedge pd_set)
        if (pd_set)           pd_flag <= 1'b1;
        else if (pd_flag_clr) pd_flag <= 1'b0;

    // Two-flop synchronisers of pd_flag and cal_start into gclk.
    logic cal_s1, cal_s2;
    always_ff @(posedge gclk or negedge rst_i_n)
        if (!rst_i_n) begin
            {pd_s2, pd_s1}   <= 2'b00;
            {cal_s2, cal_s1} <= 2'b00;
        end else begin
            {pd_s2, pd_s1}   <= {pd_s1, pd_flag};
            {cal_s2, cal_s1} <= {cal_s1, cal_start};
        end

    assign en = ((state != S_IDLE) | cal_start | cal_s1 | cal_s2 | pd_flag) & ~pd;

    // div_clk domain: gate synchroniser and counter; the count is read in gclk only
    // once the gate is seen closed (ack low) and a cycle more: never while it changes
    logic        gate_q;    // gclk: gate, high for exactly W cycles
    logic        clr_q;     // gclk: counter clear (asynchronous clear)
    logic        gate_s1, gate_s2;
    // 12 bits: one window holds up to 16 * 128 * 470/400 ~ 1504 counts (code
    // 0 at ff_hot), needing 11 bits; the final step adds two windows, up to
    // ~3008, so 12. Saturates at 4095 instead of wrapping.
    logic [11:0] cnt;

    always_ff @(posedge div_clk or posedge clr_q)
        if (clr_q) {gate_s2, gate_s1} <= 2'b00;
        else       {gate_s2, gate_s1} <= {gate_s1, gate_q};

    always_ff @(posedge div_clk or posedge clr_q)
        if (clr_q)                          cnt <= '0;
        else if (gate_s2 && (cnt != '1))    cnt <= cnt + 12'd1;

    // Handshake: the gate as the div_clk domain sees it, back into gclk.
    logic ack_s1, ack_s2;
    always_ff @(posedge gclk or negedge rst_i_n)
        if (!rst_i_n) {ack_s2, ack_s1} <= 2'b00;
        else          {ack_s2, ack_s1} <= {ack_s1, gate_s2};

    // reference-domain search FSM
    // Timer: 7 bits count the longest wait, W - 1 = 127; settle and close
    // waits reuse it.
    logic [6:0]  timer;
    // step 0..3: SAR on bit 3 - step; 4: count C; 5: count C+1 (no clear).
    logic [2:0]  step;
    logic [3:0]  code_q, old_code;
    logic        busy_q, done_q, error_q;
    logic        seen_open; // ack seen high during this window

    wire [7:0]  win_len  = 8'd16 << win;             // W
    wire [6:0]  win_last = 7'(win_len - 8'd1);       // W - 1
    wire [11:0] target   = 12'd160 << win;           // T = 10 W
    // final step: |cnt(C) - T| > |cnt(C+1) - T| <=> cnt(C) + cnt(C+1) > 2T, f falling
    wire [11:0] target2  = 12'd320 << win;           // 2T
    wire [1:0]  sar_bit  = 2'd3 - step[1:0];         // bit under trial
    wire        above    = cnt > target;             // too fast: keep bit
    wire [3:0]  bitmask  = 4'b0001 << sar_bit;
    wire [3:0]  sar_code = above ? code_q : (code_q & ~bitmask);

    always_ff @(posedge gclk or negedge rst_i_n)
        if (!rst_i_n) begin
            state     <= S_IDLE;
            timer     <= '0;
            step      <= '0;
            code_q    <= '0;
            old_code  <= '0;
            busy_q    <= 1'b0;
            done_q    <= 1'b0;
            error_q   <= 1'b0;
            gate_q    <= 1'b0;
            clr_q     <= 1'b1;   // counter held clear from reset on
            seen_open <= 1'b0;
        end else if (busy_q && pd_s2 && (state != S_ABORT)) begin
            // pd during the search: abort from any state (also an illegal
            // one after a shortened clock edge). Old code first; busy falls
            // on the next edge, so code never changes with busy.
            state   <= S_ABORT;
            code_q  <= old_code;
            done_q  <= 1'b1;
            error_q <= 1'b1;
            gate_q  <= 1'b0;
            clr_q   <= 1'b1;
        end else begin
            case (state)
                S_IDLE: begin
                    if (pd_s2 || pd_flag) begin
                        state <= S_WLOW;        // clear the pd/reset event
                    end else if (cal_s2) begin  // fresh request
                        state    <= S_SETTLE;
                        old_code <= code_q;
                        code_q   <= 4'b1000;
                        step     <= 3'd0;
                        busy_q   <= 1'b1;
                        done_q   <= 1'b0;
                        error_q  <= 1'b0;
                        clr_q    <= 1'b1;
                        timer    <= '0;
                    end
                end
                S_WLOW: begin
                    // A request still high here (after a search, or raised
                    // or held in power-down) is refused until it goes low.
                    if (!cal_s2 && !pd_s2 && !pd_flag) state <= S_IDLE;
                end
                S_SETTLE: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SETTLE_CYC - 2)) clr_q <= 1'b0;
                    if (timer == 7'(SETTLE_CYC - 1)) begin
                        state     <= S_WINDOW;
                        gate_q    <= 1'b1;
                        timer     <= '0;
                        seen_open <= 1'b0;
                    end
                end
                S_WINDOW: begin
                    timer     <= timer + 7'd1;
                    seen_open <= seen_open | ack_s2;
                    if (timer == win_last) begin
                        gate_q <= 1'b0;
                        timer  <= '0;
                        if (seen_open || ack_s2) begin
                            state <= S_CLOSE;
                        end else begin          // no div_clk: gate never seen
                            state   <= S_ABORT;
                            code_q  <= old_code;
                            done_q  <= 1'b1;
                            error_q <= 1'b1;
                            clr_q   <= 1'b1;
                        end
                    end
                end
                S_CLOSE: begin
                    timer <= timer + 7'd1;
                    if (!ack_s2) begin
                        state <= S_EVAL;        // count stable from here
                    end else if (timer == 7'(CLOSE_TO - 1)) begin
                        state   <= S_ABORT;     // div_clk stopped in window
                        code_q  <= old_code;
                        done_q  <= 1'b1;
                        error_q <= 1'b1;
                        clr_q   <= 1'b1;
                    end
                end
                S_EVAL: begin
                    timer <= '0;
                    case (step)
                        3'd0, 3'd1, 3'd2: begin
                            code_q <= sar_code | (bitmask >> 1);
                            step   <= step + 3'd1;
                            clr_q  <= 1'b1;
                            state  <= S_SETTLE;
                        end
                        3'd3: begin
                            code_q <= sar_code;
                            if (sar_code == 4'b1111) begin
                                state <= S_FINISH;
                            end else begin
                                step  <= 3'd4;  // count C afresh
                                clr_q <= 1'b1;
                                state <= S_SETTLE;
                            end
                        end
                        3'd4: begin
                            code_q <= code_q + 4'd1;
                            step   <= 3'd5;     // accumulate C+1
                            state  <= S_SETTLE;
                        end
                        default: begin          // 5: cnt = cnt(C) + cnt(C+1)
                            if (!(cnt > target2)) code_q <= code_q - 4'd1;
                            state <= S_FINISH;
                        end
                    endcase
                end
                S_FINISH: begin
                    busy_q <= 1'b0;
                    done_q <= 1'b1;
                    clr_q  <= 1'b1;
                    state  <= S_WLOW;
                end
                S_ABORT: begin
                    busy_q <= 1'b0;
                    state  <= S_WLOW;
                end
                default: state <= S_WLOW;
            endcase
        end

    // outputs: a pd abort shows at once; the registers take the same values before
    // the mask lifts (code and error entering ABORT, busy leaving), so nothing moves
    wire pd_abort = busy_q & pd_flag;

    assign code  = pd_abort ? old_code : code_q;
    assign busy  = busy_q & ~pd_flag;
    assign done  = done_q | pd_abort;
    assign error = error_q | pd_abort;

endmodule

`default_nettype wire
