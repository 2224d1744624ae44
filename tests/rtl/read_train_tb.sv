`timescale 1ps/1fs

// Unit bench of read_train against behavioural pass maps, checkers and aligner.
module read_train_tb;

    localparam int DQ          = 8;
    localparam int LINE_FLUSH  = 8;
    localparam int VREF_SETTLE = 10;
    localparam int LOCK_CYCLES = 6;      // release to the first valid checker word
    localparam int LIMIT       = 200000;
    localparam int MAX_REGIONS = 8;

    logic          clk = 1'b0;
    logic          rst_n = 1'b0;
    logic          start = 1'b0;
    logic          delay_override = 1'b0;
    logic [7:0]    delay_request = 8'd0;
    logic [DQ-1:0] chk_locked = '0;
    logic [DQ-1:0] chk_error = '0;
    logic          align_done = 1'b1;    // stale status from an earlier run
    logic          align_fail = 1'b0;
    logic          busy, done, fail, timeout;
    logic [5:0]    vref_code;
    logic [7:0]    delay_code;
    logic          div_rst, fifo_rst, chk_clear, align_start;
    logic [1:0]    tx_mode;
    logic          map_valid;
    logic [5:0]    map_vref;
    logic [7:0]    map_delay;
    logic          map_pass;

    // The strides are left at their defaults, which byte_phy uses too.
    read_train #(.DQ(DQ), .LINE_FLUSH_CYCLES(LINE_FLUSH), .VREF_SETTLE_CYCLES(VREF_SETTLE),
                 .TIMEOUT_CYCLES(40000)) dut (.*);

    always #5000 clk = !clk;

    // CASE
    // Each region is shape (0 diamond, 1 box), vref centre, delay centre, vref and delay half-widths.
    int region_count;
    int shape [MAX_REGIONS];
    int centre_vref [MAX_REGIONS];
    int centre_delay [MAX_REGIONS];
    int half_vref [MAX_REGIONS];
    int half_delay [MAX_REGIONS];
    int skew_delay [DQ];
    int skew_vref [DQ];
    int align_mode;     // 0 done, 1 fail, 2 never answers
    int override_code;  // -1 for none
    int override_at;    // 0 before the start, 1 after training, 2 after training with a new start
    string text;

    initial begin
        if (!$value$plusargs("regions=%d", region_count)) $fatal(1, "missing +regions");
        if (region_count > MAX_REGIONS) $fatal(1, "too many regions");
        for (int r = 0; r < region_count; r++) begin
            if (!$value$plusargs($sformatf("region%0d=%%s", r), text))
                $fatal(1, "missing +region%0d", r);
            if ($sscanf(text, "%d,%d,%d,%d,%d", shape[r], centre_vref[r], centre_delay[r],
                        half_vref[r], half_delay[r]) != 5)
                $fatal(1, "garbled +region%0d", r);
        end
        if (!$value$plusargs("skew_delay=%s", text)) $fatal(1, "missing +skew_delay");
        if ($sscanf(text, "%d,%d,%d,%d,%d,%d,%d,%d", skew_delay[0], skew_delay[1], skew_delay[2],
                    skew_delay[3], skew_delay[4], skew_delay[5], skew_delay[6], skew_delay[7]) != 8)
            $fatal(1, "garbled +skew_delay");
        if (!$value$plusargs("skew_vref=%s", text)) $fatal(1, "missing +skew_vref");
        if ($sscanf(text, "%d,%d,%d,%d,%d,%d,%d,%d", skew_vref[0], skew_vref[1], skew_vref[2],
                    skew_vref[3], skew_vref[4], skew_vref[5], skew_vref[6], skew_vref[7]) != 8)
            $fatal(1, "garbled +skew_vref");
        if (!$value$plusargs("align=%d", align_mode)) $fatal(1, "missing +align");
        if (!$value$plusargs("override=%d", override_code)) $fatal(1, "missing +override");
        if (!$value$plusargs("override_at=%d", override_at)) $fatal(1, "missing +override_at");
        if (override_code > 255 || override_at < 0 || override_at > 2) $fatal(1, "garbled +override");
    end

    function automatic bit passes(int lane, int vref, int delay);
        int dv, dd;
        for (int r = 0; r < region_count; r++) begin
            dv = vref - centre_vref[r] - skew_vref[lane];
            dd = delay - centre_delay[r] - skew_delay[lane];
            if (dv < 0) dv = -dv;
            if (dd < 0) dd = -dd;
            if (shape[r] == 0 && dv * half_delay[r] + dd * half_vref[r] <= half_vref[r] * half_delay[r])
                return 1;
            if (shape[r] == 1 && dv <= half_vref[r] && dd <= half_delay[r]) return 1;
        end
        return 0;
    endfunction

    // BEHAVIOURAL CHECKERS
    // A failing DQ shows either as a checker that never locks or as errors on a locked one. Words
    // before LOCK_CYCLES are garbage and set the error flag, which chk_clear must then clear.
    int since_release = 0;
    bit [DQ-1:0] good;
    bit          fail_locked;

    always @(vref_code or delay_code)
        for (int i = 0; i < DQ; i++) good[i] = passes(i, vref_code, delay_code);

    always @(posedge clk) begin
        since_release <= div_rst ? 0 : since_release + 1;
        for (int i = 0; i < DQ; i++) begin
            fail_locked = (vref_code + delay_code + i) % 2;
            if (div_rst || since_release < LOCK_CYCLES) begin
                chk_locked[i] <= 1'b0;
                if (!div_rst) chk_error[i] <= 1'b1;
            end else begin
                chk_locked[i] <= good[i] || fail_locked;
                if (!good[i] && fail_locked) chk_error[i] <= 1'b1;
            end
            if (chk_clear) chk_error[i] <= 1'b0;
        end
    end

    // BEHAVIOURAL ALIGNER
    int align_count = -1;
    always @(posedge clk) begin
        if (align_start) begin
            align_done  <= 1'b0;
            align_fail  <= 1'b0;
            align_count <= 5;
        end else if (align_count > 0) begin
            align_count <= align_count - 1;
        end else if (align_count == 0) begin
            align_count <= -1;
            if (align_mode == 0) align_done <= 1'b1;
            if (align_mode == 1) align_fail <= 1'b1;
        end
    end

    // SEQUENCE MONITOR
    int cycle = 0;
    int vref_changed = -100;
    int delay_changed = -100;
    int last_release = -1;
    int last_align = -1;
    int unheld_changes = 0;
    int short_holds = 0;
    int points = 0;
    int passes_seen = 0;
    int map_errors = 0;
    int tx_mode_errors = 0;
    int align_starts = 0;
    int align_early = 0;
    int clears = 0;
    logic [5:0] vref_before;
    logic [7:0] delay_before;
    logic       div_before = 1'b1;
    logic       busy_before = 1'b0;
    logic       done_before = 1'b0;
    int         done_rises = 0;
    logic       fifo_before = 1'b1;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        vref_before  <= vref_code;
        delay_before <= delay_code;
        div_before   <= div_rst;
        fifo_before  <= fifo_rst;
        busy_before  <= busy;
        done_before  <= done;
        if (done && !done_before) done_rises++;
        if (busy && !busy_before) last_align = -1;

        // codes move only inside a hold that began earlier
        if (cycle > 0 && (vref_code !== vref_before || delay_code !== delay_before)) begin
            if (!div_rst || !fifo_rst || !div_before || !fifo_before) unheld_changes++;
            if (vref_code !== vref_before) vref_changed = cycle;
            if (delay_code !== delay_before) delay_changed = cycle;
        end

        // release after the line has flushed and vref has settled
        if (div_before && !div_rst) begin
            if (cycle - delay_changed < LINE_FLUSH || cycle - vref_changed < VREF_SETTLE) short_holds++;
            if (fifo_rst) short_holds++;
            last_release = cycle;
        end
        if (!div_before && div_rst && last_align >= 0 && busy) align_early++;

        if (align_start) begin
            align_starts++;
            last_align = cycle;
            if (div_rst || fifo_rst || tx_mode != 2'd2) align_early++;
        end

        if (chk_clear) begin
            clears++;
            if (div_rst || tx_mode != 2'd1) tx_mode_errors++;
        end

        if (map_valid) begin
            points++;
            if (map_pass) passes_seen++;
            if (map_vref !== vref_before || map_delay !== delay_before) map_errors++;
        end
    end

    // RUN
    int start_cycle;
    int apply_cycle;
    int trained_vref;
    int trained_delay;
    initial begin
        #1;
        if (override_code >= 0 && override_at == 0) begin
            delay_request  = 8'(override_code);
            delay_override = 1'b1;
        end
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        start <= 1'b1;
        start_cycle = cycle;
        while (!done && cycle - start_cycle < LIMIT) @(posedge clk);
        trained_vref  = vref_code;
        trained_delay = delay_code;

        // DELAY WRITE AFTER TRAINING
        // A start that arrives while the write is applied must wait for it, with no done between.
        if (override_code >= 0 && override_at >= 1) begin
            repeat (20) @(posedge clk);
            delay_request  <= 8'(override_code);
            delay_override <= 1'b1;
            apply_cycle = cycle;
            if (override_at == 2) begin
                start <= 1'b0;
                repeat (3) @(posedge clk);
                start <= 1'b1;
            end
            repeat (4) @(posedge clk);
            while ((busy || !done) && cycle - apply_cycle < LIMIT) @(posedge clk);
            $display("apply_cycles = %0d", cycle - apply_cycle);
        end

        repeat (4) @(posedge clk);
        if (tx_mode != 2'd0) tx_mode_errors++;
        $display("finished = %0d", done);
        $display("cycles = %0d", (override_at >= 1 ? apply_cycle : cycle) - start_cycle);
        $display("fail = %0d", fail);
        $display("timeout = %0d", timeout);
        $display("busy = %0d", busy);
        $display("trained_vref = %0d", trained_vref);
        $display("trained_delay = %0d", trained_delay);
        $display("vref_code = %0d", vref_code);
        $display("delay_code = %0d", delay_code);
        $display("points = %0d", points);
        $display("passing_points = %0d", passes_seen);
        $display("clears = %0d", clears);
        $display("unheld_changes = %0d", unheld_changes);
        $display("short_holds = %0d", short_holds);
        $display("align_starts = %0d", align_starts);
        $display("align_early = %0d", align_early);
        $display("map_errors = %0d", map_errors);
        $display("tx_mode_errors = %0d", tx_mode_errors);
        $display("div_rst = %0d", div_rst);
        $display("done_rises = %0d", done_rises);
        $finish;
    end

endmodule
