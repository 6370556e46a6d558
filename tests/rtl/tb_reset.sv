// ----------------------------------------------------------------------------
// tb_reset.sv: no unknown output bit from reset on
// ----------------------------------------------------------------------------
// unknown_outputs: output bits found X or Z at least once (sampled every 10 ns from 1 ns)
`timescale 1ns/1ps
`default_nettype none

module tb_reset;

    logic       clk_ref   = 1'b0;
    logic       rst_n     = 1'bx;             // power-up: unknown, then low
    logic       pd        = 1'bx;
    logic       cal_start = 1'bx;
    logic       div_clk   = 1'bx;
    logic [1:0] win       = 2'bxx;
    wire  [3:0] code;
    wire        busy, done, error;

    kawvo_cal dut (
        .clk_ref, .rst_n, .pd, .cal_start, .div_clk, .win,
        .code, .busy, .done, .error
    );

    always #50 clk_ref = ~clk_ref;            // 10 MHz

    // div_clk: X until div_run, then 100 MHz.
    logic div_run = 1'b0;
    always begin
        #5;
        if (div_run) div_clk = (div_clk === 1'b1) ? 1'b0 : 1'b1;
        else         div_clk = 1'bx;
    end

    wire [6:0] outs = {code, busy, done, error};
    logic [6:0] bad = '0;
    int samples = 0;
    logic sampling = 1'b0;

    always #10 if (sampling) begin
        samples++;
        for (int i = 0; i < 7; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                if (!bad[i])
                    $display("unknown output bit %0d (%s) = %b at %0t",
                             i, i > 2 ? "code" : (i == 2 ? "busy" : (i == 1 ? "done" : "error")),
                             outs[i], $realtime);
                bad[i] = 1'b1;
            end
    end

    function automatic int popcount7(input logic [6:0] v);
        int n = 0;
        for (int i = 0; i < 7; i++) if (v[i]) n++;
        return n;
    endfunction

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 sampling = 1'b1;
        // 1. everything X under reset
        #1000;
        // 2. pd high, cal_start toggling
        pd = 1'b1;
        repeat (8) begin #130 cal_start = 1'b1; #170 cal_start = 1'b0; end
        // 3. pd low, cal_start toggling, win changing
        pd = 1'b0;
        repeat (8) begin #110 cal_start = 1'b1; win = win + 2'd1; #190 cal_start = 1'b0; end
        if ($isunknown(win)) win = 2'd0;
        // 4. release between edges, div_clk still X
        cal_start = 1'b0;
        win = 2'd0;
        #37 rst_n = 1'b1;
        #3000;
        // 5. a search with div_clk running, then reset in a second search
        div_run = 1'b1;
        #200 cal_start = 1'b1;
        #1000 cal_start = 1'b0;
        wait (done === 1'b1 || $realtime > 60000);
        $display("first search: done %b error %b code %0d at %0t", done, error, code, $realtime);
        #1000 cal_start = 1'b1;
        #3000 rst_n = 1'b0;                   // asynchronous, mid-search
        #23   cal_start = 1'b0;
        #500  rst_n = 1'b1;
        #3000;
        sampling = 1'b0;
        if (samples < 1000) $fatal(1, "reset bench setup: only %0d samples", samples);
        if (done !== 1'b0 || busy !== 1'b0 || code !== 4'd0)
            $display("note: after the second reset code %b busy %b done %b", code, busy, done);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", popcount7(bad));
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "reset bench setup: global time-out");
    end

endmodule

`default_nettype wire
