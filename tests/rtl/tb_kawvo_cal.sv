// ----------------------------------------------------------------------------
// tb_kawvo_cal.sv: self-checking bench of the band search
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module tb_kawvo_cal;

    localparam real   TREF_NS   = 100.0;   // 10 MHz
    localparam real   VCO_SETTLE_NS = 300.0;
    localparam real   VCO_WAKE_NS   = 300.0;
    localparam integer SEED     = 20240517; // fixed: initial div_clk phase

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       pd      = 1'b0;
    logic       cal_start = 1'b0;
    logic       div_clk = 1'b0;
    logic [1:0] win     = 2'd0;
    wire  [3:0] code;
    wire        busy, done, error;

    kawvo_cal dut (
        .clk_ref, .rst_n, .pd, .cal_start, .div_clk, .win,
        .code, .busy, .done, .error
    );

    always #(TREF_NS / 2.0) clk_ref = ~clk_ref;

    // VCO model: div_clk = f(code) / 4 from a table, still for 300 ns after a code
    // change (pessimistic, under the 400 ns settle wait) and after pd falls
    real        ftab [0:15];
    string      tab_name;
    logic [3:0] code_vco = 4'd0;
    logic       vco_dead = 1'b0;
    realtime    t_pd_fall = 0.0;
    realtime    t_code = 0.0;

    always @(code) begin
        t_code = $realtime;
        code_vco <= #(VCO_SETTLE_NS) code;
    end
    always @(negedge pd) t_pd_fall = $realtime;

    function automatic bit vco_running();
        return !vco_dead && !pd && ($realtime - t_pd_fall >= VCO_WAKE_NS) &&
               ($realtime - t_code >= VCO_SETTLE_NS);
    endfunction

    function automatic real f_now();
        if ($isunknown(code_vco)) return 400.0;
        return ftab[code_vco];
    endfunction

    initial begin : vco
        integer s;
        real    ph;
        s  = SEED;
        ph = ($unsigned($random(s)) % 1000) / 1000.0 * 5.0;
        #(ph);
        forever begin
            if (vco_running()) begin
                #(2000.0 / f_now());     // half period of f/4, in ns
                if (vco_running()) div_clk = ~div_clk;
            end else begin
                div_clk = 1'b0;
                #1;
            end
        end
    end

    // f(code) = k * (443 - 5.1 code) MHz: 0.9 V tuning line with a corner
    // factor k. "cap_low" (k = 1.0503) puts 400 MHz near code 12, "cap_high"
    // (k = 0.9265) near code 2.
    task automatic load_line(input string name, input real k);
        tab_name = name;
        for (int c = 0; c < 16; c++) ftab[c] = k * (443.0 - 5.1 * c);
    endtask

    // Second-review case 5: f(0) = 404.5, f(1) = 399.6 MHz, then 5.1 MHz steps.
    task automatic load_case5();
        tab_name = "case5";
        ftab[0] = 404.5;
        for (int c = 1; c < 16; c++) ftab[c] = 399.6 - 5.1 * (c - 1);
    endtask

    function automatic int best_code();
        int  b = 0;
        for (int c = 1; c < 16; c++)
            if ((ftab[c] > 400.0 ? ftab[c] - 400.0 : 400.0 - ftab[c]) <
                (ftab[b] > 400.0 ? ftab[b] - 400.0 : 400.0 - ftab[b])) b = c;
        return b;
    endfunction

    function automatic real fdist(input int c);
        return ftab[c] > 400.0 ? ftab[c] - 400.0 : 400.0 - ftab[c];
    endfunction

    task automatic check_table();
        for (int c = 1; c < 16; c++)
            if (!(ftab[c] < ftab[c-1]))
                $fatal(1, "bench setup: table %s not falling at code %0d", tab_name, c);
    endtask

    // checks
    int    failures = 0;
    int    checks   = 0;
    string failed_list [$];

    task automatic check(input string name, input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            failed_list.push_back(name);
            $display("FAIL %s: %s (t = %0t)", name, what, $realtime);
        end else begin
            $display("ok   %s: %s", name, what);
        end
    endtask

    int busy_rises = 0;
    always @(posedge busy) busy_rises++;

    int gclk_edges = 0;
    always @(posedge dut.gclk) gclk_edges++;

    // Request a search: cal_start high until busy rises (or 1 us), then low.
    task automatic request(output bit took);
        int r0 = busy_rises;
        cal_start = 1'b1;
        took = 1'b0;
        for (int i = 0; i < 1000; i++) begin
            #1;
            if (busy_rises != r0) begin took = 1'b1; break; end
        end
        #(2 * TREF_NS);
        cal_start = 1'b0;
    endtask

    // Wait until busy is low and done high, at most max_ns.
    task automatic wait_end(input real max_ns, output bit ended, output realtime t);
        realtime t0 = $realtime;
        ended = 1'b0;
        while ($realtime - t0 < max_ns) begin
            #10;
            if (busy === 1'b0 && done === 1'b1) begin ended = 1'b1; break; end
        end
        t = $realtime - t0;
    endtask

    function automatic real win_cycles(input logic [1:0] w);
        return 16.0 * (1 << w);
    endfunction

    // Longest search: 6 windows of settle + W + close + eval, plus slack.
    function automatic real max_search_ns(input logic [1:0] w);
        return (6.0 * (win_cycles(w) + 12.0) + 20.0) * TREF_NS;
    endfunction

    // A complete search on the current table; judges the chosen code.
    task automatic search_case(input string name, input logic [1:0] w,
                               input bit exact);
        bit      took, ended;
        realtime t;
        int      b;
        real     tol;
        check_table();
        b   = best_code();
        // one count is 40 / W MHz at the VCO; two summed counts: within 2 counts of
        // the best code's distance from 400 MHz, and at most one code off
        tol = 2.0 * 40.0 / win_cycles(w);
        win = w;
        #(3 * TREF_NS);
        request(took);
        check(name, took, "busy rose after cal_start");
        wait_end(max_search_ns(w), ended, t);
        check(name, ended, $sformatf("search ended (%0.1f us)", t / 1000.0));
        check(name, error === 1'b0, "error low");
        if (exact)
            check(name, code === 4'(b),
                  $sformatf("%s W=%0d: code %0d, expected %0d (f %0.2f MHz)",
                            tab_name, int'(win_cycles(w)), code, b, ftab[b]));
        else
            check(name, !$isunknown(code) &&
                        (fdist(code) <= fdist(b) + tol) &&
                        ((int'(code) - b <= 1) && (b - int'(code) <= 1)),
                  $sformatf("%s W=%0d: code %0d (f %0.2f), best %0d (f %0.2f), tol %0.3f MHz",
                            tab_name, int'(win_cycles(w)), code,
                            $isunknown(code) ? 0.0 : ftab[code], b, ftab[b], tol));
        #(5 * TREF_NS);
    endtask

    // abort cases
    // pd pulse of pd_ns starting at_ns after the request, during a search.
    task automatic pd_case(input string name, input logic [1:0] w,
                           input real at_ns, input real pd_ns);
        bit         took, ended;
        realtime    t;
        logic [3:0] old;
        int         g0;
        old = code;
        win = w;
        #(3 * TREF_NS);
        fork
            request(took);
            begin
                #(at_ns);
                pd = 1'b1;
                #(TREF_NS / 3.0);
                g0 = gclk_edges;
                check(name, busy === 1'b0 && done === 1'b1 && error === 1'b1 &&
                            code === old,
                      $sformatf("in pd at once: busy %b done %b error %b code %0d (old %0d)",
                                busy, done, error, code, old));
                #(pd_ns - TREF_NS / 3.0);
                check(name, gclk_edges == g0,
                      $sformatf("gated clock stopped in pd (%0d edges)", gclk_edges - g0));
                pd = 1'b0;
            end
        join
        check(name, took, "busy rose after cal_start");
        #(10 * TREF_NS);
        wait_end(max_search_ns(w), ended, t);
        check(name, ended && error === 1'b1 && code === old,
              $sformatf("after pd: ended %b error %b code %0d (old %0d)",
                        ended, error, code, old));
        // No restart by itself, and the clock stops again when idle.
        #(10 * TREF_NS);
        g0 = gclk_edges;
        #(2000);
        check(name, gclk_edges == g0 && busy === 1'b0 && code === old,
              $sformatf("idle after abort: %0d gclk edges in 2 us, code %0d",
                        gclk_edges - g0, code));
    endtask

    // div_clk dead from stop_ns after the request (0: never toggles).
    task automatic dead_case(input string name, input logic [1:0] w,
                             input real stop_ns);
        bit         took, ended;
        realtime    t;
        logic [3:0] old;
        old = code;
        win = w;
        #(3 * TREF_NS);
        if (stop_ns == 0.0) vco_dead = 1'b1;
        fork
            request(took);
            begin
                if (stop_ns > 0.0) begin
                    #(stop_ns);
                    vco_dead = 1'b1;
                end
            end
        join
        check(name, took, "busy rose after cal_start");
        // Must end within one more window plus settle and the close timeout.
        wait_end((win_cycles(w) * 2.0 + 20.0) * TREF_NS + stop_ns, ended, t);
        check(name, ended, $sformatf("search ended, no hang (%0.2f us)", t / 1000.0));
        check(name, error === 1'b1 && code === old && busy === 1'b0,
              $sformatf("error %b, code %0d (old %0d)", error, code, old));
        vco_dead = 1'b0;
        #(10 * TREF_NS);
    endtask

    // sequence
    initial begin : main
        bit         took, ended;
        realtime    t;
        logic [3:0] old;
        logic       d0, e0;
        int         r0, g0;
        string      s;

        load_line("typ", 1.0);
        #(3.3 * TREF_NS);
        rst_n = 1'b1;
        #(10 * TREF_NS);
        check("reset", code === 4'd0 && busy === 1'b0 && done === 1'b0 &&
                       error === 1'b0,
              $sformatf("after reset: code %b busy %b done %b error %b",
                        code, busy, done, error));
        g0 = gclk_edges;
        #(2000);
        check("idle_gated", gclk_edges == g0,
              $sformatf("no gated clock edge in 2 us idle (%0d)", gclk_edges - g0));

        // Normal searches.
        load_line("typ", 1.0);         search_case("typ_w16", 2'd0, 1'b0);
        load_line("typ", 1.0);         search_case("typ_w128", 2'd3, 1'b0);
        load_line("typ", 1.0);         search_case("typ_w32", 2'd1, 1'b0);
        load_line("typ", 1.0);         search_case("typ_w64", 2'd2, 1'b0);
        load_line("cap_low", 1.0503);  search_case("cap_low_w16", 2'd0, 1'b0);
        load_line("cap_low", 1.0503);  search_case("cap_low_w128", 2'd3, 1'b1);
        load_line("cap_high", 0.9265); search_case("cap_high_w16", 2'd0, 1'b0);
        load_line("cap_high", 0.9265); search_case("cap_high_w128", 2'd3, 1'b1);
        // Ends of the bank: every code too fast (15), every code too slow (0).
        load_line("all_fast", 1.2);    search_case("all_fast_w16", 2'd0, 1'b1);
        load_line("all_slow", 0.85);   search_case("all_slow_w16", 2'd0, 1'b1);

        // Case 5, fresh and repeated after searches that ended elsewhere.
        load_case5();                  search_case("case5_w128", 2'd3, 1'b1);
        load_case5();                  search_case("case5_w16", 2'd0, 1'b0);
        load_line("cap_low", 1.0503);  search_case("repeat_a_cap_low", 2'd3, 1'b1);
        load_case5();                  search_case("repeat_b_case5", 2'd3, 1'b1);
        load_line("cap_high", 0.9265); search_case("repeat_c_cap_high", 2'd3, 1'b1);
        load_case5();                  search_case("repeat_d_case5", 2'd3, 1'b1);

        // Power-down during a search (R7): long pd, code held before: 1.
        load_line("cap_low", 1.0503);
        pd_case("pd_mid_search", 2'd3, 5000.0, 20000.0);
        // Case 4: a 2 us pd pulse inside a 12.8 us window.
        load_line("cap_high", 0.9265);
        pd_case("pd_pulse_2us", 2'd3, 4000.0, 2000.0);
        // A 40 ns pd pulse, shorter than a reference cycle, in a W=16 search.
        pd_case("pd_pulse_40ns", 2'd0, 3050.0, 40.0);
        // The aborted searches left the code alone; a search now works.
        load_line("typ", 1.0);         search_case("after_pd_typ", 2'd0, 1'b0);

        // No div_clk (R7), and div_clk stopping inside a window.
        dead_case("no_div_clk_w16", 2'd0, 0.0);
        dead_case("no_div_clk_w128", 2'd3, 0.0);
        dead_case("div_clk_stops_w16", 2'd0, 3000.0);   // before window 2 opens
        dead_case("div_clk_stops_in_window", 2'd0, 1200.0); // gate seen open
        load_case5();                  search_case("after_dead_case5", 2'd3, 1'b1);

        // cal_start during pd is refused: pulse inside pd.
        old = code; d0 = done; e0 = error; r0 = busy_rises;
        pd = 1'b1;
        #(1000);
        cal_start = 1'b1;
        #(1000);
        cal_start = 1'b0;
        #(1000);
        pd = 1'b0;
        #(3000);
        check("start_in_pd", busy_rises == r0 && code === old && done === d0 &&
                             error === e0,
              $sformatf("refused: busy rises %0d, code %0d (old %0d)",
                        busy_rises - r0, code, old));
        // Raised in pd and held past its release: refused until it falls.
        r0 = busy_rises;
        pd = 1'b1;
        #(1000);
        cal_start = 1'b1;
        #(1000);
        pd = 1'b0;
        #(4000);
        check("start_held_over_pd", busy_rises == r0 && code === old,
              $sformatf("held request refused: busy rises %0d", busy_rises - r0));
        cal_start = 1'b0;
        #(1000);
        load_line("typ", 1.0);         search_case("after_refused_typ", 2'd0, 1'b0);

        // A 120 ns request pulse (over one clk_ref period) starts a search.
        r0 = busy_rises;
        win = 2'd0;
        #(37);
        cal_start = 1'b1;
        #(120);
        cal_start = 1'b0;
        for (int i = 0; i < 100 && busy_rises == r0; i++) #10;
        wait_end(max_search_ns(2'd0), ended, t);
        check("short_start_120ns", busy_rises == r0 + 1 && ended && error === 1'b0,
              $sformatf("%0d searches for a 120 ns request", busy_rises - r0));
        #(1000);

        // A request held high after a search starts only one search.
        r0 = busy_rises;
        win = 2'd0;
        cal_start = 1'b1;
        wait_end(max_search_ns(2'd0) + 1000.0, ended, t);
        #(5000);
        check("held_start_once", busy_rises == r0 + 1 && ended,
              $sformatf("%0d searches for one held request", busy_rises - r0));
        cal_start = 1'b0;
        #(1000);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) $display("failed cases: none");
        else begin
            s = "";
            foreach (failed_list[i])
                if (i == 0 || failed_list[i] != failed_list[i-1])
                    s = {s, " ", failed_list[i]};
            $display("failed cases:%s", s);
        end
        $finish;
    end

    // A bench that cannot finish is broken, not a figure.
    initial begin
        #(5_000_000);
        $fatal(1, "bench setup: global time-out at %0t", $realtime);
    end

endmodule

`default_nettype wire
