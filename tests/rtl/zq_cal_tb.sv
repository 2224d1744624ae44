`timescale 1ps/1fs

// Unit bench of zq_cal against a linear behavioural comparator.
module zq_cal_tb;

    localparam int SETTLE  = 16;
    localparam int TIMEOUT = 4096;
    localparam int LIMIT   = 20000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       zq_cmp = 1'b0;
    logic       busy, done, out_of_range, timeout;
    logic [5:0] pu_code, pd_code;
    logic       zq_sel, zq_swap, zq_clk;

    zq_cal #(.SETTLE_CYCLES(SETTLE), .TIMEOUT_CYCLES(TIMEOUT)) dut (.*);

    always #5000 clk = !clk;

    // CASE
    real pu_cross;       // pull-up code at which the ZQ pin crosses vhalf
    real pd_cross;       // pull-down code at which the pull-down node crosses vhalf, at pu_cross
    real step_mv;        // node change per code
    real offset_mv;
    int  stuck;          // -1 for a working comparator, else its fixed output

    initial begin
        if (!$value$plusargs("pu_cross=%f", pu_cross)) $fatal(1, "missing +pu_cross");
        if (!$value$plusargs("pd_cross=%f", pd_cross)) $fatal(1, "missing +pd_cross");
        if (!$value$plusargs("step_mv=%f", step_mv)) $fatal(1, "missing +step_mv");
        if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "missing +offset_mv");
        if (!$value$plusargs("stuck=%d", stuck)) $fatal(1, "missing +stuck");
    end

    // BEHAVIOURAL COMPARATOR
    // Node voltages are in mV above vhalf. A higher pu_code raises the ZQ pin, a higher pd_code
    // lowers the pull-down node, and a stronger pull-up needs a stronger pull-down.
    function automatic real node_mv();
        if (!zq_sel) return (pu_code - pu_cross) * step_mv;
        return -(pd_code - (pd_cross + (pu_code - pu_cross))) * step_mv;
    endfunction

    always @(posedge zq_clk) begin
        real difference;
        difference = zq_swap ? -node_mv() : node_mv();
        if (stuck >= 0) zq_cmp <= #200 stuck[0];
        else            zq_cmp <= #200 (difference + offset_mv > 0.0);
    end

    // SETTLING MONITOR
    int   cycle = 0;
    int   last_change = 0;
    int   settle_violations = 0;
    int   strobes = 0;
    logic [13:0] previous;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        previous <= {pu_code, pd_code, zq_sel, zq_swap};
        if ({pu_code, pd_code, zq_sel, zq_swap} !== previous) last_change <= cycle;
    end

    always @(posedge zq_clk) begin
        strobes++;
        if (cycle - last_change < SETTLE) settle_violations++;
    end

    // RUN
    int start_cycle;
    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        start <= 1'b1;
        start_cycle = cycle;
        while (!done && cycle - start_cycle < LIMIT) @(posedge clk);
        repeat (4) @(posedge clk);
        $display("finished = %0d", done);
        $display("cycles = %0d", cycle - start_cycle);
        $display("pu_code = %0d", pu_code);
        $display("pd_code = %0d", pd_code);
        $display("out_of_range = %0d", out_of_range);
        $display("timeout = %0d", timeout);
        $display("busy = %0d", busy);
        $display("strobes = %0d", strobes);
        $display("settle_violations = %0d", settle_violations);
        $finish;
    end

endmodule
