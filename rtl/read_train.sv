`timescale 1ps/1fs

// Read training of the byte's vref and strobe delay codes on PRBS bursts.
module read_train #(
    parameter int DQ                 = 8,
    parameter int LINE_FLUSH_CYCLES  = 8,
    parameter int VREF_SETTLE_CYCLES = 10,
    parameter int FILL_CYCLES        = 10,
    parameter int BURST_CYCLES       = 8,
    parameter int VREF_STRIDE        = 4,     // coarse grid
    parameter int DELAY_STRIDE       = 8,
    parameter int TIMEOUT_CYCLES     = 65536
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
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

    localparam int HOLD_CYCLES = (VREF_SETTLE_CYCLES > LINE_FLUSH_CYCLES) ? VREF_SETTLE_CYCLES
                                                                          : LINE_FLUSH_CYCLES;
    localparam int LONGEST     = (HOLD_CYCLES > FILL_CYCLES) ?
                                 ((HOLD_CYCLES > BURST_CYCLES) ? HOLD_CYCLES : BURST_CYCLES) :
                                 ((FILL_CYCLES > BURST_CYCLES) ? FILL_CYCLES : BURST_CYCLES);
    localparam int WAIT_WIDTH  = $clog2(LONGEST + 1);
    localparam int CYCLE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    localparam logic [5:0] VREF_FIRST = 6'(VREF_STRIDE / 2);
    localparam logic [1:0] MODE_MISSION = 2'd0, MODE_PRBS = 2'd1, MODE_MARKER = 2'd2;

    typedef enum logic [3:0] {IDLE, CHANGE, FLUSH, FILL, BURST, JUDGE, PLAN, ALIGN, ALIGN_WAIT,
                              GIVE_UP} state_t;

    // The coarse grid finds the widest delay region with failing codes on both sides. The vref
    // range is then scanned at its centre, and both delay edges again at the centre of that range.
    typedef enum logic [2:0] {COARSE, VREF_UP, VREF_DOWN, LOW_COARSE, LOW_FINE, HIGH_COARSE,
                              HIGH_FINE, FINAL} phase_t;

    state_t                 state;
    phase_t                 phase;
    logic                   start_prev;
    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [CYCLE_WIDTH-1:0] cycle_count;
    logic [5:0]             next_vref;
    logic [7:0]             next_delay;
    logic                   last_pass;

    logic                   run_active;     // coarse run in the current row
    logic                   run_bounded;    // a failing code lies below the run
    logic [7:0]             run_first;
    logic                   best_valid;
    logic [5:0]             best_vref;
    logic [7:0]             best_first;
    logic [7:0]             best_last;

    logic [7:0]             probe_delay;
    logic                   vref_found;
    logic [5:0]             vref_low;
    logic [5:0]             vref_high;
    logic [7:0]             delay_low;

    // POINT ARITHMETIC
    logic       pass;
    logic       run_wider;
    logic [8:0] delay_ahead;
    logic [6:0] vref_ahead;
    logic [5:0] vref_centre;
    logic [7:0] best_centre;
    logic [7:0] delay_centre;
    logic [8:0] probe_ahead;

    assign pass         = &(chk_locked & ~chk_error);
    assign run_wider    = !best_valid ||
                          (delay_code - run_first > best_last + 8'(DELAY_STRIDE) - best_first);
    assign delay_ahead  = {1'b0, delay_code} + 9'(DELAY_STRIDE);
    assign vref_ahead   = {1'b0, vref_code} + 7'(VREF_STRIDE);
    assign vref_centre  = 6'((7'(vref_low) + 7'(vref_high) + 7'd1) >> 1);
    assign best_centre  = 8'((9'(best_first) + 9'(best_last) + 9'd1) >> 1);
    assign delay_centre = 8'((9'(delay_low) + 9'(delay_code) + 9'd1) >> 1);
    assign probe_ahead  = {1'b0, probe_delay} + 9'(DELAY_STRIDE);

    function automatic logic [7:0] step_down(input logic [7:0] code);
        step_down = (code >= 8'(DELAY_STRIDE)) ? code - 8'(DELAY_STRIDE) : 8'd0;
    endfunction

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= COARSE;
            start_prev  <= 1'b0;
            wait_count  <= '0;
            cycle_count <= '0;
            next_vref   <= VREF_FIRST;
            next_delay  <= 8'd0;
            last_pass   <= 1'b0;
            run_active  <= 1'b0;
            run_bounded <= 1'b0;
            run_first   <= 8'd0;
            best_valid  <= 1'b0;
            best_vref   <= 6'd0;
            best_first  <= 8'd0;
            best_last   <= 8'd0;
            probe_delay <= 8'd0;
            vref_found  <= 1'b0;
            vref_low    <= 6'd0;
            vref_high   <= 6'd0;
            delay_low   <= 8'd0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            timeout     <= 1'b0;
            vref_code   <= 6'd32;
            delay_code  <= 8'd0;
            div_rst     <= 1'b1;
            fifo_rst    <= 1'b1;
            chk_clear   <= 1'b0;
            align_start <= 1'b0;
            tx_mode     <= MODE_MISSION;
            map_valid   <= 1'b0;
            map_vref    <= 6'd0;
            map_delay   <= 8'd0;
            map_pass    <= 1'b0;
        end else begin
            start_prev  <= start;
            map_valid   <= 1'b0;
            chk_clear   <= 1'b0;
            align_start <= 1'b0;

            if (state == IDLE) begin
                if (start && !start_prev) begin
                    busy        <= 1'b1;
                    done        <= 1'b0;
                    fail        <= 1'b0;
                    timeout     <= 1'b0;
                    cycle_count <= '0;
                    tx_mode     <= MODE_PRBS;
                    phase       <= COARSE;
                    next_vref   <= VREF_FIRST;
                    next_delay  <= 8'd0;
                    run_active  <= 1'b0;
                    best_valid  <= 1'b0;
                    div_rst     <= 1'b1;
                    fifo_rst    <= 1'b1;
                    state       <= CHANGE;
                end
            end else if (cycle_count == CYCLE_WIDTH'(TIMEOUT_CYCLES)) begin
                busy     <= 1'b0;
                done     <= 1'b1;
                timeout  <= 1'b1;
                div_rst  <= 1'b0;
                fifo_rst <= 1'b0;
                tx_mode  <= MODE_MISSION;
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

                    // record the point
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
                            COARSE: begin
                                if (pass && !run_active) begin
                                    run_active  <= 1'b1;
                                    run_bounded <= (delay_code != 8'd0);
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
                            VREF_UP:   if (pass) begin
                                           vref_found <= 1'b1;
                                           vref_high  <= vref_code;
                                       end
                            VREF_DOWN: if (pass) vref_low <= vref_code;
                            LOW_FINE:  if (pass) delay_low <= delay_code;
                            default: ;
                        endcase
                    end

                    // choose the next point
                    PLAN: begin
                        state <= CHANGE;

                        case (phase)
                            COARSE: begin
                                if (!delay_ahead[8]) begin
                                    next_delay <= delay_ahead[7:0];
                                end else begin
                                    // a run still open here touches the end of the line
                                    run_active <= 1'b0;
                                    next_delay <= 8'd0;
                                    if (vref_ahead <= 7'd63) begin
                                        next_vref <= vref_ahead[5:0];
                                    end else if (best_valid) begin
                                        phase       <= VREF_UP;
                                        probe_delay <= best_centre;
                                        next_delay  <= best_centre;
                                        next_vref   <= best_vref;
                                        vref_found  <= 1'b0;
                                        vref_low    <= best_vref;
                                        vref_high   <= best_vref;
                                    end else begin
                                        state <= GIVE_UP;
                                    end
                                end
                            end

                            VREF_UP: begin
                                if (last_pass && vref_code != 6'd63) begin
                                    next_vref <= vref_code + 1'b1;
                                end else if (!vref_found) begin
                                    state <= GIVE_UP;
                                end else begin
                                    phase     <= VREF_DOWN;
                                    next_vref <= best_vref;
                                end
                            end

                            VREF_DOWN: begin
                                if (last_pass && vref_code != 6'd0) begin
                                    next_vref <= vref_code - 1'b1;
                                end else begin
                                    phase      <= LOW_COARSE;
                                    next_vref  <= vref_centre;
                                    next_delay <= step_down(probe_delay);
                                end
                            end

                            LOW_COARSE: begin
                                if (!last_pass) begin
                                    phase      <= LOW_FINE;
                                    next_delay <= delay_code + 1'b1;
                                end else if (delay_code == 8'd0) begin
                                    state <= GIVE_UP;
                                end else begin
                                    next_delay <= step_down(delay_code);
                                end
                            end

                            LOW_FINE: begin
                                if (last_pass) begin
                                    phase      <= HIGH_COARSE;
                                    next_delay <= probe_ahead[8] ? 8'd255 : probe_ahead[7:0];
                                end else if (delay_code >= probe_delay) begin
                                    state <= GIVE_UP;
                                end else begin
                                    next_delay <= delay_code + 1'b1;
                                end
                            end

                            HIGH_COARSE: begin
                                if (!last_pass) begin
                                    phase      <= HIGH_FINE;
                                    next_delay <= delay_code - 1'b1;
                                end else if (delay_code == 8'd255) begin
                                    state <= GIVE_UP;
                                end else begin
                                    next_delay <= delay_ahead[8] ? 8'd255 : delay_ahead[7:0];
                                end
                            end

                            HIGH_FINE: begin
                                if (last_pass) begin
                                    phase      <= FINAL;
                                    next_delay <= delay_centre;
                                    tx_mode    <= MODE_MARKER;
                                end else if (delay_code <= probe_delay) begin
                                    state <= GIVE_UP;
                                end else begin
                                    next_delay <= delay_code - 1'b1;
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
                            fail    <= align_fail;
                            busy    <= 1'b0;
                            done    <= 1'b1;
                            tx_mode <= MODE_MISSION;
                            state   <= IDLE;
                        end
                    end

                    // no qualifying region
                    GIVE_UP: begin
                        fail     <= 1'b1;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        div_rst  <= 1'b0;
                        fifo_rst <= 1'b0;
                        tx_mode  <= MODE_MISSION;
                        state    <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
