`timescale 1ps/1fs

// Read training of the byte's vref and strobe delay codes on PRBS bursts.
module read_train #(
    parameter int DQ                 = 8,
    parameter int LINE_FLUSH_CYCLES  = 8,
    parameter int VREF_SETTLE_CYCLES = 10,
    parameter int FILL_CYCLES        = 10,
    parameter int BURST_CYCLES       = 8,
    // The coarse grid steps every 4th delay code, so that a failing zone of 55 ps between two eyes
    // at ss (8.8 ps a code) is never stepped over, and every 8th vref code, to keep 512 points.
    parameter int VREF_STRIDE        = 8,
    parameter int DELAY_STRIDE       = 4,
    parameter int TIMEOUT_CYCLES     = 65536
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          delay_override,
    input  logic [7:0]    delay_request,
    input  logic [DQ-1:0] chk_locked,
    input  logic [DQ-1:0] chk_error,
    input  logic          align_done,
    input  logic          align_fail,
    output logic          busy,
    output logic          done,
    output logic          fail,
    output logic          timeout,
    output logic [5:0]    vref_code,
    output logic [7:0]    delay_code,
    output logic          div_rst,
    output logic          fifo_rst,
    output logic          chk_clear,
    output logic          align_start,
    output logic [1:0]    tx_mode,
    output logic          map_valid,
    output logic [5:0]    map_vref,
    output logic [7:0]    map_delay,
    output logic          map_pass
);

    if (LINE_FLUSH_CYCLES < 8 || VREF_SETTLE_CYCLES < 10) begin : g_wait_check
        $error("read_train: the line needs 8 cycles to flush and vref 10 to settle");
    end
    if (FILL_CYCLES < 1 || BURST_CYCLES < 1) begin : g_burst_check
        $error("read_train: FILL_CYCLES and BURST_CYCLES must be at least 1");
    end
    if (VREF_STRIDE < 2 || VREF_STRIDE > 32 || DELAY_STRIDE < 2 || DELAY_STRIDE > 64) begin : g_stride_check
        $error("read_train: VREF_STRIDE must be 2 to 32 and DELAY_STRIDE 2 to 64");
    end

    localparam int HOLD_CYCLES = (VREF_SETTLE_CYCLES > LINE_FLUSH_CYCLES) ? VREF_SETTLE_CYCLES
                                                                          : LINE_FLUSH_CYCLES;
    localparam int LONGEST     = (HOLD_CYCLES > FILL_CYCLES) ?
                                 ((HOLD_CYCLES > BURST_CYCLES) ? HOLD_CYCLES : BURST_CYCLES) :
                                 ((FILL_CYCLES > BURST_CYCLES) ? FILL_CYCLES : BURST_CYCLES);
    localparam int WAIT_WIDTH  = $clog2(LONGEST + 1);
    localparam int CYCLE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    localparam logic [5:0] VREF_FIRST = 6'(VREF_STRIDE / 2);
    localparam logic [5:0] CLIMB_FIRST = 6'(VREF_STRIDE / 2);
    localparam logic [1:0] MODE_MISSION = 2'd0, MODE_PRBS = 2'd1, MODE_MARKER = 2'd2;

    typedef enum logic [3:0] {IDLE, CHANGE, FLUSH, FILL, BURST, JUDGE, PLAN, ALIGN, ALIGN_WAIT,
                              GIVE_UP} state_t;

    // The coarse grid finds the widest delay region with failing codes on both sides, and the vref
    // range is searched at its centre. Vref then climbs to the code of the widest delay window,
    // from the centre of that range if both its edges fail inside the ladder, else from the best
    // coarse row. A window that runs off the line there is dropped for the widest bounded one of a
    // coarse row rescanned at the same vref. The first climb trial that runs off the line is
    // measured the same way on the far side of the base window. An overridden delay scans vref only.
    typedef enum logic [3:0] {COARSE, VREF_SCAN, VREF_UP, VREF_DOWN, LOW_EDGE, HIGH_EDGE, CLIMB,
                              RESCAN, FINAL} phase_t;

    // An edge search starts on a seed, or on a bracket of a passing and a failing code already
    // known, and halves the bracket down to adjacent codes.
    typedef enum logic [1:0] {SEED, OUTWARD, INWARD, BISECT} search_t;

    // what a delay window is measured for
    typedef enum logic [1:0] {GOAL_FINAL, GOAL_BASE, GOAL_TRIAL} goal_t;

    state_t                 state;
    phase_t                 phase;
    search_t                search;
    goal_t                  goal;
    logic                   start_prev;
    logic                   start_pending;  // start seen while a delay write is applied
    logic                   applying;
    logic                   fixed;          // delay held at the override for this run
    logic                   rescanned;
    logic                   climb_rescanned; // a climb trial has had its row rescanned
    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [CYCLE_WIDTH-1:0] cycle_count;
    logic [5:0]             next_vref;
    logic [7:0]             next_delay;
    logic                   last_pass;
    logic [7:0]             delay_held;     // code left by the last run

    logic                   run_active;     // coarse run in the current row
    logic                   run_bounded;    // a failing code lies below the run
    logic [7:0]             run_first;
    logic [7:0]             scan_first;     // first code of the row scan
    logic                   best_valid;
    logic [5:0]             best_vref;
    logic [7:0]             best_first;
    logic [7:0]             best_last;

    logic [7:0]             edge_pass;
    logic [7:0]             edge_fail;
    logic [7:0]             probe;
    logic [7:0]             seed_high;
    logic                   seed_known;     // seed_high passes and seed_high + stride fails
    logic [5:0]             vref_low;
    logic [5:0]             vref_high;
    logic                   vref_open;      // a vref edge reached the end of the ladder
    logic [7:0]             window_low;
    logic [8:0]             reach;          // high edge of a trial as wide as the base window
    logic                   threshold;      // the high search of a trial starts at reach

    logic [5:0]             base_vref;
    logic [7:0]             base_low;
    logic [7:0]             base_high;
    logic [5:0]             climb_step;
    logic                   climb_up;
    logic                   trial_up;

    // POINT ARITHMETIC
    logic       pass;
    logic       run_wider;
    logic [8:0] delay_ahead;
    logic [6:0] vref_ahead;
    logic [7:0] best_centre;
    logic [7:0] base_centre;
    logic [7:0] target;

    assign pass        = &(chk_locked & ~chk_error);
    assign run_wider   = !best_valid ||
                         (delay_code - run_first > best_last + 8'(DELAY_STRIDE) - best_first);
    assign delay_ahead = {1'b0, delay_code} + 9'(DELAY_STRIDE);
    assign vref_ahead  = {1'b0, vref_code} + 7'(VREF_STRIDE);
    assign best_centre = 8'((9'(best_first) + 9'(best_last) + 9'd1) >> 1);
    assign base_centre = 8'((9'(base_low) + 9'(base_high) + 9'd1) >> 1);
    assign target      = delay_override ? delay_request : delay_held;

    function automatic logic [7:0] step_down(input logic [7:0] code);
        step_down = (code >= 8'(DELAY_STRIDE)) ? code - 8'(DELAY_STRIDE) : 8'd0;
    endfunction

    function automatic logic [7:0] halfway(input logic [7:0] a, input logic [7:0] b);
        halfway = 8'((9'(a) + 9'(b)) >> 1);
    endfunction

    // EDGE SEARCH STEP
    // The searching phase walks its own axis: vref for VREF_UP and VREF_DOWN, delay otherwise.
    logic       vertical, upward;
    logic [7:0] position, limit, stride;
    logic [8:0] outward_sum, inward_sum;
    logic [7:0] outward, inward;
    logic [7:0] bracket_pass, bracket_fail;
    logic [7:0] edge_next;
    search_t    edge_search;
    logic       edge_found, edge_lost, edge_open;

    assign vertical    = phase == VREF_UP || phase == VREF_DOWN;
    assign upward      = phase == VREF_UP || phase == HIGH_EDGE;
    assign position    = vertical ? {2'b00, vref_code} : delay_code;
    assign stride      = vertical ? 8'(VREF_STRIDE) : 8'(DELAY_STRIDE);
    assign limit       = !upward ? 8'd0 : vertical ? 8'd63 : 8'd255;
    assign outward_sum = {1'b0, position} + {1'b0, stride};
    assign outward     = upward ? ((outward_sum > {1'b0, limit}) ? limit : outward_sum[7:0])
                                : ((position >= stride) ? position - stride : 8'd0);
    assign inward_sum  = upward ? {1'b0, probe} + {1'b0, stride} : outward_sum;
    assign inward      = upward ? (({1'b0, position} <= inward_sum) ? probe : position - stride)
                                : ((outward_sum >= {1'b0, probe}) ? probe : outward_sum[7:0]);

    always_comb begin
        bracket_pass = edge_pass;
        bracket_fail = edge_fail;
        edge_search  = search;
        edge_next    = position;
        edge_found   = 1'b0;
        edge_lost    = 1'b0;
        edge_open    = 1'b0;

        case (search)
            SEED, OUTWARD: begin
                if (last_pass) begin
                    bracket_pass = position;
                    if (position == limit) begin
                        edge_found = 1'b1;
                        edge_open  = 1'b1;
                    end else begin
                        edge_search = OUTWARD;
                        edge_next   = outward;
                    end
                end else if (search == SEED) begin
                    bracket_fail = position;
                    if (vertical || position == probe) begin
                        edge_lost = 1'b1;
                    end else begin
                        edge_search = INWARD;
                        edge_next   = inward;
                    end
                end else begin
                    bracket_fail = position;
                    edge_search  = BISECT;
                end
            end

            INWARD: begin
                if (last_pass) begin
                    bracket_pass = position;
                    edge_search  = BISECT;
                end else begin
                    bracket_fail = position;
                    if (position == probe) edge_lost = 1'b1;
                    else                   edge_next = inward;
                end
            end

            BISECT: begin
                if (last_pass) bracket_pass = position;
                else           bracket_fail = position;
            end

            default: ;
        endcase

        if (edge_search == BISECT && !edge_found && !edge_lost) begin
            if (9'(bracket_pass) + 9'd1 == 9'(bracket_fail) ||
                9'(bracket_fail) + 9'd1 == 9'(bracket_pass))
                edge_found = 1'b1;
            else
                edge_next = halfway(bracket_pass, bracket_fail);
        end
    end

    assign reach = 9'(bracket_pass) + 9'(base_high - base_low) + 9'd1;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            phase         <= COARSE;
            search        <= SEED;
            goal          <= GOAL_FINAL;
            start_prev    <= 1'b0;
            start_pending <= 1'b0;
            applying      <= 1'b0;
            fixed         <= 1'b0;
            rescanned     <= 1'b0;
            climb_rescanned <= 1'b0;
            wait_count    <= '0;
            cycle_count   <= '0;
            next_vref     <= VREF_FIRST;
            next_delay    <= 8'd0;
            last_pass     <= 1'b0;
            delay_held    <= 8'd0;
            run_active    <= 1'b0;
            run_bounded   <= 1'b0;
            run_first     <= 8'd0;
            scan_first    <= 8'd0;
            best_valid    <= 1'b0;
            best_vref     <= 6'd0;
            best_first    <= 8'd0;
            best_last     <= 8'd0;
            edge_pass     <= 8'd0;
            edge_fail     <= 8'd0;
            probe         <= 8'd0;
            seed_high     <= 8'd0;
            seed_known    <= 1'b0;
            vref_low      <= 6'd0;
            vref_high     <= 6'd0;
            vref_open     <= 1'b0;
            window_low    <= 8'd0;
            threshold     <= 1'b0;
            base_vref     <= 6'd0;
            base_low      <= 8'd0;
            base_high     <= 8'd0;
            climb_step    <= 6'd0;
            climb_up      <= 1'b0;
            trial_up      <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            timeout       <= 1'b0;
            vref_code     <= 6'd32;
            delay_code    <= 8'd0;
            div_rst       <= 1'b1;
            fifo_rst      <= 1'b1;
            chk_clear     <= 1'b0;
            align_start   <= 1'b0;
            tx_mode       <= MODE_MISSION;
            map_valid     <= 1'b0;
            map_vref      <= 6'd0;
            map_delay     <= 8'd0;
            map_pass      <= 1'b0;
        end else begin
            start_prev  <= start;
            map_valid   <= 1'b0;
            chk_clear   <= 1'b0;
            align_start <= 1'b0;

            if (start && !start_prev && state != IDLE && applying) start_pending <= 1'b1;

            if (state == IDLE) begin
                if ((start && !start_prev) || start_pending) begin
                    busy          <= 1'b1;
                    done          <= 1'b0;
                    fail          <= 1'b0;
                    timeout       <= 1'b0;
                    start_pending <= 1'b0;
                    cycle_count   <= '0;
                    tx_mode       <= MODE_PRBS;
                    fixed         <= delay_override;
                    phase         <= COARSE;
                    next_vref     <= VREF_FIRST;
                    next_delay    <= 8'd0;
                    if (delay_override) begin
                        phase      <= VREF_SCAN;
                        next_delay <= delay_request;
                    end
                    run_active    <= 1'b0;
                    best_valid    <= 1'b0;
                    rescanned     <= 1'b0;
                    climb_rescanned <= 1'b0;
                    scan_first    <= 8'd0;
                    div_rst       <= 1'b1;
                    fifo_rst      <= 1'b1;
                    state         <= CHANGE;

                // A delay write with the dividers running moves the line under the same hold as a
                // training point and is followed by word alignment, because a code step can swallow
                // a strobe period. Before the first run the dividers are still held.
                end else if (target != delay_code && div_rst && fifo_rst) begin
                    delay_code <= target;
                end else if (target != delay_code) begin
                    applying    <= 1'b1;
                    busy        <= 1'b1;
                    done        <= 1'b0;
                    fail        <= 1'b0;
                    timeout     <= 1'b0;
                    cycle_count <= '0;
                    tx_mode     <= MODE_MARKER;
                    phase       <= FINAL;
                    next_vref   <= vref_code;
                    next_delay  <= target;
                    div_rst     <= 1'b1;
                    fifo_rst    <= 1'b1;
                    state       <= CHANGE;
                end
            end else if (cycle_count == CYCLE_WIDTH'(TIMEOUT_CYCLES)) begin
                busy     <= 1'b0;
                done     <= !start_pending;
                timeout  <= !start_pending;
                div_rst  <= 1'b0;
                fifo_rst <= 1'b0;
                tx_mode  <= MODE_MISSION;
                applying <= 1'b0;
                if (!applying) delay_held <= delay_code;
                state    <= IDLE;
            end else begin
                cycle_count <= cycle_count + 1'b1;

                case (state)
                    // Codes move one cycle after the hold is asserted, because a code step
                    // compresses the strobe pulses already in the line and a running divider can
                    // miss one.
                    CHANGE: begin
                        vref_code  <= next_vref;
                        delay_code <= next_delay;
                        wait_count <= (next_vref != vref_code) ? WAIT_WIDTH'(HOLD_CYCLES)
                                                               : WAIT_WIDTH'(LINE_FLUSH_CYCLES);
                        state      <= FLUSH;
                    end

                    FLUSH: begin
                        wait_count <= wait_count - 1'b1;
                        if (wait_count == 1) begin
                            div_rst    <= 1'b0;
                            fifo_rst   <= 1'b0;
                            wait_count <= WAIT_WIDTH'(FILL_CYCLES);
                            state      <= FILL;
                        end
                    end

                    FILL: begin
                        wait_count <= wait_count - 1'b1;
                        if (wait_count == 1) begin
                            if (phase == FINAL) begin
                                state <= ALIGN;
                            end else begin
                                chk_clear  <= 1'b1;
                                wait_count <= WAIT_WIDTH'(BURST_CYCLES);
                                state      <= BURST;
                            end
                        end
                    end

                    BURST: begin
                        wait_count <= wait_count - 1'b1;
                        if (wait_count == 1) state <= JUDGE;
                    end

                    // RECORD THE POINT
                    JUDGE: begin
                        map_valid <= 1'b1;
                        map_vref  <= vref_code;
                        map_delay <= delay_code;
                        map_pass  <= pass;
                        last_pass <= pass;
                        div_rst   <= 1'b1;
                        fifo_rst  <= 1'b1;
                        state     <= PLAN;

                        case (phase)
                            COARSE, RESCAN: begin
                                if (pass && !run_active) begin
                                    run_active  <= 1'b1;
                                    run_bounded <= (delay_code != scan_first);
                                    run_first   <= delay_code;
                                end
                                if (!pass) begin
                                    run_active <= 1'b0;
                                    if (run_active && run_bounded && run_wider) begin
                                        best_valid <= 1'b1;
                                        best_vref  <= vref_code;
                                        best_first <= run_first;
                                        best_last  <= step_down(delay_code);
                                    end
                                end
                            end

                            // widest run of passing vref codes, open at either end
                            VREF_SCAN: begin
                                if (pass && !run_active) begin
                                    run_active <= 1'b1;
                                    run_first  <= {2'b00, vref_code};
                                end
                                if (pass && (!best_valid ||
                                             {2'b00, vref_code} - (run_active ? run_first : {2'b00, vref_code})
                                             > best_last - best_first)) begin
                                    best_valid <= 1'b1;
                                    best_first <= run_active ? run_first : {2'b00, vref_code};
                                    best_last  <= {2'b00, vref_code};
                                end
                                if (!pass) run_active <= 1'b0;
                            end

                            default: ;
                        endcase
                    end

                    // CHOOSE THE NEXT POINT
                    PLAN: begin
                        state <= CHANGE;

                        case (phase)
                            COARSE, RESCAN: begin
                                if (!delay_ahead[8]) begin
                                    next_delay <= delay_ahead[7:0];
                                end else begin
                                    // a run still open here touches the end of the line
                                    run_active <= 1'b0;
                                    next_delay <= 8'd0;
                                    if (phase == COARSE && vref_ahead <= 7'd63) begin
                                        next_vref <= vref_ahead[5:0];
                                    end else if (climb_rescanned && !best_valid) begin
                                        // no whole eye for the trial
                                        phase <= CLIMB;
                                        state <= PLAN;
                                        if (trial_up) begin
                                            climb_up   <= 1'b0;
                                            climb_step <= climb_step >> 1;
                                        end
                                    end else if (!best_valid) begin
                                        state <= GIVE_UP;
                                    end else if (climb_rescanned) begin
                                        // trial on the widest bounded region of its row
                                        phase      <= LOW_EDGE;
                                        goal       <= GOAL_TRIAL;
                                        search     <= BISECT;
                                        edge_pass  <= best_first;
                                        edge_fail  <= best_first - 8'(DELAY_STRIDE);
                                        next_delay <= halfway(best_first,
                                                              best_first - 8'(DELAY_STRIDE));
                                        probe      <= best_centre;
                                        seed_high  <= best_last;
                                        seed_known <= 1'b1;
                                    end else if (phase == COARSE) begin
                                        phase      <= VREF_UP;
                                        search     <= SEED;
                                        probe      <= best_centre;
                                        next_delay <= best_centre;
                                        next_vref  <= best_vref;
                                        vref_low   <= best_vref;
                                        vref_high  <= best_vref;
                                        vref_open  <= 1'b0;
                                    end else begin
                                        // The rescanned row holds a bracket on each side.
                                        phase      <= LOW_EDGE;
                                        goal       <= GOAL_FINAL;
                                        rescanned  <= 1'b1;
                                        search     <= BISECT;
                                        edge_pass  <= best_first;
                                        edge_fail  <= best_first - 8'(DELAY_STRIDE);
                                        next_delay <= halfway(best_first,
                                                              best_first - 8'(DELAY_STRIDE));
                                        probe      <= best_centre;
                                        seed_high  <= best_last;
                                        seed_known <= 1'b1;
                                    end
                                end
                            end

                            VREF_SCAN: begin
                                if (vref_ahead <= 7'd63) begin
                                    next_vref <= vref_ahead[5:0];
                                end else if (!best_valid) begin
                                    state <= GIVE_UP;
                                end else begin
                                    phase     <= VREF_UP;
                                    search    <= OUTWARD;
                                    edge_pass <= best_last;
                                    vref_low  <= best_first[5:0];
                                    vref_high <= best_last[5:0];
                                    next_vref <= (best_last + 8'(VREF_STRIDE) > 8'd63) ? 6'd63
                                                 : 6'(best_last + 8'(VREF_STRIDE));
                                end
                            end

                            VREF_UP, VREF_DOWN, LOW_EDGE, HIGH_EDGE: begin
                                search    <= edge_search;
                                edge_pass <= bracket_pass;
                                edge_fail <= bracket_fail;
                                if (vertical) next_vref  <= edge_next[5:0];
                                else          next_delay <= edge_next;

                                if (phase == HIGH_EDGE && threshold && search == SEED && !last_pass) begin
                                    // no wider than the base window
                                    phase <= CLIMB;
                                    state <= PLAN;
                                    if (trial_up) begin
                                        climb_up   <= 1'b0;
                                        climb_step <= climb_step >> 1;
                                    end
                                end else if (edge_lost || (edge_found && edge_open && !vertical)) begin
                                    // window lost or cut by the end of the line
                                    if (phase == VREF_UP || goal != GOAL_TRIAL) begin
                                        if (rescanned) begin
                                            state <= GIVE_UP;
                                        end else begin
                                            phase      <= RESCAN;
                                            run_active <= 1'b0;
                                            best_valid <= 1'b0;
                                            scan_first <= 8'd0;
                                            next_delay <= 8'd0;
                                            next_vref  <= vref_code;
                                        end
                                    end else if (edge_open && !climb_rescanned) begin
                                        // A trial cut by code 0 next to a base eye near code 0 can
                                        // still have a wider whole eye one UI later, so its row is
                                        // rescanned from the base high edge on. One trial only is
                                        // rescanned, to hold the training time.
                                        phase           <= RESCAN;
                                        climb_rescanned <= 1'b1;
                                        run_active      <= 1'b0;
                                        best_valid      <= 1'b0;
                                        scan_first      <= (phase == LOW_EDGE) ? base_high : 8'd0;
                                        next_delay      <= (phase == LOW_EDGE) ? base_high : 8'd0;
                                        next_vref       <= vref_code;
                                    end else begin
                                        phase <= CLIMB;
                                        state <= PLAN;
                                        if (trial_up) begin
                                            climb_up   <= 1'b0;
                                            climb_step <= climb_step >> 1;
                                        end
                                    end
                                end else if (edge_found) begin
                                    case (phase)
                                        VREF_UP: begin
                                            phase     <= VREF_DOWN;
                                            search    <= OUTWARD;
                                            vref_high <= bracket_pass[5:0];
                                            vref_open <= edge_open;
                                            edge_pass <= {2'b00, vref_low};
                                            next_vref <= (vref_low >= 6'(VREF_STRIDE))
                                                         ? vref_low - 6'(VREF_STRIDE) : 6'd0;
                                        end

                                        VREF_DOWN: begin
                                            vref_low <= bracket_pass[5:0];
                                            if (fixed) begin
                                                phase      <= FINAL;
                                                tx_mode    <= MODE_MARKER;
                                                next_vref  <= 6'((7'(bracket_pass[5:0]) +
                                                                  7'(vref_high) + 7'd1) >> 1);
                                            end else if (!vref_open && !edge_open) begin
                                                phase      <= LOW_EDGE;
                                                goal       <= GOAL_BASE;
                                                search     <= SEED;
                                                next_vref  <= 6'((7'(bracket_pass[5:0]) +
                                                                  7'(vref_high) + 7'd1) >> 1);
                                                next_delay <= best_first;
                                                seed_high  <= best_last;
                                                seed_known <= 1'b0;
                                            end else begin
                                                // The best coarse row holds a bracket on each side.
                                                phase      <= LOW_EDGE;
                                                goal       <= GOAL_BASE;
                                                search     <= BISECT;
                                                edge_pass  <= best_first;
                                                edge_fail  <= best_first - 8'(DELAY_STRIDE);
                                                next_vref  <= best_vref;
                                                next_delay <= halfway(best_first,
                                                                      best_first - 8'(DELAY_STRIDE));
                                                seed_high  <= best_last;
                                                seed_known <= 1'b1;
                                            end
                                        end

                                        LOW_EDGE: begin
                                            phase      <= HIGH_EDGE;
                                            window_low <= bracket_pass;
                                            threshold  <= 1'b0;
                                            if (seed_known) begin
                                                search     <= BISECT;
                                                edge_pass  <= seed_high;
                                                edge_fail  <= seed_high + 8'(DELAY_STRIDE);
                                                next_delay <= halfway(seed_high,
                                                                      seed_high + 8'(DELAY_STRIDE));
                                            end else if (goal == GOAL_TRIAL && reach[8]) begin
                                                phase <= CLIMB;
                                                state <= PLAN;
                                                if (trial_up) begin
                                                    climb_up   <= 1'b0;
                                                    climb_step <= climb_step >> 1;
                                                end
                                            end else if (goal == GOAL_TRIAL && reach[7:0] > probe) begin
                                                search     <= SEED;
                                                threshold  <= 1'b1;
                                                next_delay <= reach[7:0];
                                            end else begin
                                                search     <= SEED;
                                                next_delay <= seed_high;
                                            end
                                        end

                                        HIGH_EDGE: begin
                                            case (goal)
                                                GOAL_FINAL: begin
                                                    phase      <= FINAL;
                                                    tx_mode    <= MODE_MARKER;
                                                    next_delay <= halfway(window_low, bracket_pass + 8'd1);
                                                end

                                                GOAL_BASE: begin
                                                    phase      <= CLIMB;
                                                    state      <= PLAN;
                                                    base_vref  <= vref_code;
                                                    base_low   <= window_low;
                                                    base_high  <= bracket_pass;
                                                    climb_step <= CLIMB_FIRST;
                                                    climb_up   <= 1'b0;
                                                end

                                                default: begin
                                                    phase <= CLIMB;
                                                    state <= PLAN;
                                                    if (bracket_pass - window_low > base_high - base_low) begin
                                                        base_vref  <= vref_code;
                                                        base_low   <= window_low;
                                                        base_high  <= bracket_pass;
                                                        climb_up   <= 1'b0;
                                                        climb_step <= climb_step >> 1;
                                                    end else if (trial_up) begin
                                                        climb_up   <= 1'b0;
                                                        climb_step <= climb_step >> 1;
                                                    end
                                                end
                                            endcase
                                        end

                                        default: ;
                                    endcase
                                end
                            end

                            // Try the base vref less and plus the step for a wider delay window,
                            // then halve the step.
                            CLIMB: begin
                                if (climb_step == 6'd0) begin
                                    phase      <= FINAL;
                                    tx_mode    <= MODE_MARKER;
                                    next_vref  <= base_vref;
                                    next_delay <= base_centre;
                                end else if (!climb_up && base_vref < climb_step) begin
                                    climb_up <= 1'b1;
                                    state    <= PLAN;
                                end else if (climb_up && 7'(base_vref) + 7'(climb_step) > 7'd63) begin
                                    climb_up   <= 1'b0;
                                    climb_step <= climb_step >> 1;
                                    state      <= PLAN;
                                end else begin
                                    climb_up   <= 1'b1;
                                    trial_up   <= climb_up;
                                    phase      <= LOW_EDGE;
                                    goal       <= GOAL_TRIAL;
                                    search     <= SEED;
                                    next_vref  <= climb_up ? base_vref + climb_step
                                                           : base_vref - climb_step;
                                    next_delay <= base_low;
                                    probe      <= base_centre;
                                    seed_high  <= base_high;
                                    seed_known <= 1'b0;
                                end
                            end

                            default: ;
                        endcase
                    end

                    ALIGN: begin
                        align_start <= 1'b1;
                        wait_count  <= WAIT_WIDTH'(1);
                        state       <= ALIGN_WAIT;
                    end

                    // Skip the cycle in which the aligner takes align_start, so a status left from
                    // an earlier alignment is never read.
                    ALIGN_WAIT: begin
                        if (wait_count != 0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if (align_done || align_fail) begin
                            fail     <= align_fail && !start_pending;
                            busy     <= 1'b0;
                            done     <= !start_pending;
                            tx_mode  <= MODE_MISSION;
                            applying <= 1'b0;
                            if (!applying) delay_held <= delay_code;
                            state    <= IDLE;
                        end
                    end

                    // no qualifying region
                    GIVE_UP: begin
                        fail       <= 1'b1;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        div_rst    <= 1'b0;
                        fifo_rst   <= 1'b0;
                        tx_mode    <= MODE_MISSION;
                        delay_held <= delay_code;
                        state      <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
