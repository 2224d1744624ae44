`timescale 1ps/1fs

// Unit bench of zq_cal against a linear behavioural comparator and broken ones.
module zq_cal_tb;

    localparam int SETTLE  = 16;
    localparam int TIMEOUT = 4096;
    localparam int LIMIT   = 20000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       zq_cmp = 1'b0;
    logic       pu_override = 1'b0, pd_override = 1'b0;
    logic       busy, done, out_of_range, fault, timeout, pu_overridden, pd_overridden;
    logic [5:0] pu_code, pd_code;
    logic       zq_sel, zq_swap, zq_clk;

    zq_cal #(.SETTLE_CYCLES(SETTLE), .TIMEOUT_CYCLES(TIMEOUT)) dut (.*);

    always #5000 clk = !clk;

    // CASE
    // Icarus can't switch on a string, so the comparator is kept as an index.
    string comparators [6] = '{"linear", "stuck0", "stuck1", "flip_firing", "flip_cycle", "random"};
    localparam int LINEAR = 0, STUCK0 = 1, STUCK1 = 2, FLIP_FIRING = 3, FLIP_CYCLE = 4, RANDOM = 5;

    real   pu_cross;       // pull-up code at which the ZQ pin crosses vhalf
    real   pd_cross;       // pull-down code at which the pull-down node crosses vhalf, at pu_cross
    real   step_mv;        // node change per code
    real   offset_mv;
    string comparator;     // linear, stuck0, stuck1, flip_firing, flip_cycle or random
    int    kind;           // index of comparator in comparators
    int    seed;
    int    pu_value;       // override code of the last run, or -1
    int    pd_value;
    int    runs;

    initial begin
        if (!$value$plusargs("pu_cross=%f", pu_cross)) $fatal(1, "missing +pu_cross");
        if (!$value$plusargs("pd_cross=%f", pd_cross)) $fatal(1, "missing +pd_cross");
        if (!$value$plusargs("step_mv=%f", step_mv)) $fatal(1, "missing +step_mv");
        if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "missing +offset_mv");
        if (!$value$plusargs("comparator=%s", comparator)) $fatal(1, "missing +comparator");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "missing +seed");
        if (!$value$plusargs("pu_override=%d", pu_value)) $fatal(1, "missing +pu_override");
        if (!$value$plusargs("pd_override=%d", pd_value)) $fatal(1, "missing +pd_override");
        if (!$value$plusargs("runs=%d", runs)) $fatal(1, "missing +runs");
        kind = -1;
        foreach (comparators[i])
            if (comparator == comparators[i]) kind = i;
        if (kind < 0) $fatal(1, "unknown +comparator=%s", comparator);
        if (runs < 1 || runs > 2) $fatal(1, "+runs=%0d must be 1 or 2", runs);
    end

    // CODES AT THE REPLICA
    // An overridden leg drives its override value, as the register block does.
    logic [5:0] pu_driven, pd_driven;

    assign pu_driven = pu_override ? 6'(pu_value) : pu_code;
    assign pd_driven = pd_override ? 6'(pd_value) : pd_code;

    // BEHAVIOURAL COMPARATOR
    // Node voltages are in mV above vhalf. A higher pu_code raises the ZQ pin, a higher pd_code
    // lowers the pull-down node, and a stronger pull-up needs a stronger pull-down.
    function automatic real node_mv();
        if (!zq_sel) return (pu_driven - pu_cross) * step_mv;
        return -(pd_driven - (pd_cross + (pu_driven - pu_cross))) * step_mv;
    endfunction

    always @(posedge zq_clk) begin
        real difference;
        difference = zq_swap ? -node_mv() : node_mv();
        case (kind)
            STUCK0:      zq_cmp <= #200 1'b0;
            STUCK1:      zq_cmp <= #200 1'b1;
            FLIP_FIRING: zq_cmp <= #200 !zq_cmp;
            RANDOM:      zq_cmp <= #200 $random(seed) & 1;
            LINEAR:      zq_cmp <= #200 (difference + offset_mv > 0.0);
            default: ;
        endcase
    end

    always @(posedge clk)
        if (kind == FLIP_CYCLE) zq_cmp <= #200 !zq_cmp;

    // SETTLING MONITOR
    int   cycle = 0;
    int   last_change = 0;
    int   settle_violations = 0;
    int   strobes = 0;
    logic [13:0] previous;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        previous <= {pu_driven, pd_driven, zq_sel, zq_swap};
        if ({pu_driven, pd_driven, zq_sel, zq_swap} !== previous) last_change <= cycle;
    end

    always @(posedge zq_clk) begin
        strobes++;
        if (cycle - last_change < SETTLE) settle_violations++;
    end

    // RUN
    int start_cycle;

    task automatic calibrate();
        start <= 1'b1;
        start_cycle = cycle;
        strobes = 0;
        @(posedge clk);
        @(posedge clk);
        while (!done && cycle - start_cycle < LIMIT) @(posedge clk);
        repeat (4) @(posedge clk);
        start <= 1'b0;
        @(posedge clk);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);

        // A first run without overrides leaves codes for an overridden leg to keep.
        if (runs == 2) begin
            calibrate();
            $display("first_pu_code = %0d", pu_code);
            $display("first_pd_code = %0d", pd_code);
        end

        pu_override <= pu_value >= 0;
        pd_override <= pd_value >= 0;
        @(posedge clk);
        calibrate();
        $display("finished = %0d", done);
        $display("cycles = %0d", cycle - start_cycle);
        $display("pu_code = %0d", pu_code);
        $display("pd_code = %0d", pd_code);
        $display("out_of_range = %0d", out_of_range);
        $display("fault = %0d", fault);
        $display("timeout = %0d", timeout);
        $display("busy = %0d", busy);
        $display("pu_overridden = %0d", pu_overridden);
        $display("pd_overridden = %0d", pd_overridden);
        $display("strobes = %0d", strobes);
        $display("settle_violations = %0d", settle_violations);
        $finish;
    end

endmodule
