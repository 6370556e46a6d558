// kawvo_cal: start-up band search of the Kawvo VCO (4-bit MIM bank code).
//
// Function
//   With vctrl held at 0.9 V by the system, a successive-approximation search
//   sets the bank code so that the VCO runs nearest 400 MHz. Each trial code
//   is settled, then the divided VCO (div_clk = VCO/4, about 100 MHz) is
//   counted over a window of W reference cycles (clk_ref = 10 MHz):
//     W = 16 << win            (16, 32, 64, 128 for win = 0..3)
//     T = 10 * W               (100 MHz / 10 MHz; 160 ... 1280)
//   Polarity: a code bit of 1 switches a capacitor in, so frequency falls as
//   the code rises. SAR from the MSB: a trial bit is kept when the count is
//   ABOVE T (the VCO is still too fast).
//   Final step: with C the SAR result (C < 15), the counter is cleared, code
//   C is counted over one window and code C+1 over a second window into the
//   same counter, without a clear in between. For equal windows,
//     |cnt(C) - T| > |cnt(C+1) - T|  <=>  cnt(C) + cnt(C+1) > 2T
//   holds whenever f falls with the code (both counts on one side of T, or
//   one on each side), so the pick needs no stored count and compares only
//   counts taken in this search on those very codes; this also covers the
//   SAR ending at 0000 (code 0 never counted in the SAR). C+1 is kept only
//   when strictly nearer. C = 15 ends the search without a final step.
//   Windows per search: 6 (4 when C = 15); at W = 16 about 14 us.
//
// Interface (levels)
//   cal_start  level request, asynchronous: a search starts when it is seen
//              high (after a synchroniser) in IDLE. A pulse of one clk_ref
//              period or more is always taken (the clock runs while the
//              request or its first synchroniser flop is high); a shorter
//              one may be lost, never taken late. After a search it must be
//              seen low again before the next start. Refused while pd is high: a
//              request that was raised in power-down, or is still high when
//              power-down ends, is ignored until it has gone low.
//   busy       high during a search.
//   done       high once a search has ended (success or error), until the
//              next accepted start. code, done and error are valid when busy
//              is low; code is final one cycle before busy falls.
//   error      with done: the search was aborted (no div_clk, a div_clk that
//              stops, or pd during the search) and code holds the code that
//              was held before this search started.
//   win        static configuration: change it only while busy is low.
//   pd         asynchronous. Stops the reference clock at the clock gate at
//              once. If a search is running, an asynchronously set flag
//              (pd_flag) captures even a short pulse: the outputs show the
//              abort at once (busy 0, done 1, error 1, old code) and, when
//              the clock runs again after pd falls, the registers take the
//              same values (pd is synchronised to clk_ref through pd_flag
//              and two flops).
//   rst_n      asynchronous assert, release synchronised to the gated clock.
//              Reset: code 0000, busy 0, done 0, error 0.
//
// Clock domains
//   gclk   : clk_ref through the kit ICG sky130_fd_sc_hd__dlclkp_1; every
//            reference-domain flop is on gclk, none on clk_ref itself.
//   div_clk: the gate synchroniser and the counter only.
//   Crossings: gate (1 bit, 2 flops into div_clk), gate seen (1 bit, 2 flops
//   back into gclk: the handshake), counter clear (clr_q, a gclk flop used as
//   the counter's asynchronous clear, released while the gate is closed), and
//   the 12-bit count, read in gclk only after the gate is known closed in the
//   div_clk domain (ack low) and one more cycle has passed: it never crosses
//   while it changes.
//
// Flip-flops: 36 on gclk (8 of them synchronisers, and pd_flag), 14 on
// div_clk; 50 in all (Yosys synth count).
`timescale 1ns/1ps
`default_nettype none

module kawvo_cal #(
    // Settle after a code change: the bank switch changes the tank at once
    // and the amplitude recovers in a few growth time constants (~5 ns);
    // 4 cycles = 400 ns leaves the counter clear 3 cycles (the ack path
    // needs 2 to read low) and is well under 1 us.
    parameter int SETTLE_CYC = 4,
    // Wait for the gate to be seen closed: gate_s2 falls within 2 div_clk
    // periods, ack_s2 two gclk edges later; 4 cycles pass any div_clk above
    // 10 MHz (expected 100 MHz). Slower or stopped: error.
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

    // ------------------------------------------------------------------
    // Reference clock gate.
    // dlclkp: GCLK = CLK & L, L a latch transparent while CLK is low. The
    // FSM terms of en change just after a rising edge, while CLK is high and
    // the latch is opaque, so they reach the AND only when CLK is low again:
    // no partial pulse. cal_start, pd and pd_flag are asynchronous: a change
    // while CLK is high is held off by the latch, one while CLK is low passes
    // while the AND output is low; only a change inside the latch's setup
    // window at a rising edge can give one shortened edge. At a cal_start
    // rise the logic is idle (every flop holds D = Q except the cal_start
    // synchroniser, which takes that sample); at a pd rise the outputs are
    // masked by pd_flag and the FSM goes through ABORT after pd falls,
    // reloading everything that matters from old_code. Residual hazard: a pd
    // edge inside that window on the very edge that loads old_code.
    // en is low whenever pd is high, so the clock stops at its first gate in
    // power-down; otherwise it runs only while there is work: a search, the
    // wait for cal_start low, a request (cal_start, or cal_s1/cal_s2 holding
    // a request that has already gone, until the FSM takes it) or a pending
    // pd/reset event (pd_flag) to clear. cal_s1 may be metastable just after an edge; it has the
    // whole high phase (50 ns) to resolve before the latch opens.
    // ------------------------------------------------------------------
    wire gclk;
    wire en;

    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .GCLK (gclk),
        .GATE (en),
        .CLK  (clk_ref)
    );

    // ------------------------------------------------------------------
    // Reset: asynchronous assert, release synchronised to gclk (2 flops).
    // ------------------------------------------------------------------
    logic rst_s1, rst_s2;
    wire  rst_i_n = rst_s2;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

    // ------------------------------------------------------------------
    // pd capture: asynchronously set by pd (any pulse, however short, and
    // while the clock is stopped) and by reset; cleared by the FSM once the
    // synchronised copy has been acted on. Set dominates while pd is high.
    // ------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // div_clk domain: gate synchroniser and the counter.
    // ------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // Reference-domain search FSM.
    // ------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // Outputs. While pd_flag is set during a search the abort is shown at
    // once; the registers take the same values before the mask is lifted
    // (code and error in ABORT's entry, busy on its exit), so no output
    // moves when it is.
    // ------------------------------------------------------------------
    wire pd_abort = busy_q & pd_flag;

    assign code  = pd_abort ? old_code : code_q;
    assign busy  = busy_q & ~pd_flag;
    assign done  = done_q | pd_abort;
    assign error = error_q | pd_abort;

endmodule

`default_nettype wire
