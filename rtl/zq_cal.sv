`timescale 1ps/1fs

// ZQ calibration of the pull-up and pull-down legs by successive approximation.
module zq_cal #(
    parameter int SETTLE_CYCLES  = 16,
    parameter int TIMEOUT_CYCLES = 4096,
    parameter int MAX_SPREAD     = 32    // codes allowed between the two swapped searches
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zq_cmp,
    output logic       busy,
    output logic       done,
    output logic       out_of_range,
    output logic       timeout,
    output logic [5:0] pu_code,
    output logic [5:0] pd_code,
    output logic       zq_sel,
    output logic       zq_swap,
    output logic       zq_clk
);

    if (SETTLE_CYCLES < 16) begin : g_settle_check
        $error("zq_cal: SETTLE_CYCLES must be at least 16");
    end

    localparam int WAIT_WIDTH  = $clog2(SETTLE_CYCLES + 1);
    localparam int CYCLE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, SAMPLE} state_t;

    state_t                 state;
    logic                   start_prev;
    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [CYCLE_WIDTH-1:0] cycle_count;
    logic [2:0]             bit_index;
    logic [5:0]             first_code;    // result of the search with zq_swap = 0

    // DECISION AND RESULT
    logic       above;
    logic       keep;
    logic [5:0] trial;
    logic [5:0] result;
    logic [5:0] average;
    logic [5:0] spread;
    logic       saturated;

    // With swap the comparator sees the node on its negative input, so its output is inverted.
    assign above  = zq_cmp ^ zq_swap;
    assign keep   = zq_sel ? above : !above;
    assign trial  = zq_sel ? pd_code : pu_code;

    always_comb begin
        result = trial;
        result[bit_index] = keep;
    end

    assign average   = 6'((7'(first_code) + 7'(result) + 7'd1) >> 1);
    assign spread    = (first_code > result) ? first_code - result : result - first_code;
    assign saturated = (first_code == 6'd0  && result == 6'd0) ||
                       (first_code == 6'd63 && result == 6'd63);

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            start_prev   <= 1'b0;
            wait_count   <= '0;
            cycle_count  <= '0;
            bit_index    <= 3'd5;
            first_code   <= 6'd0;
            busy         <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            timeout      <= 1'b0;
            pu_code      <= 6'd32;
            pd_code      <= 6'd32;
            zq_sel       <= 1'b0;
            zq_swap      <= 1'b0;
            zq_clk       <= 1'b0;
        end else begin
            start_prev <= start;

            if (state == IDLE) begin
                if (start && !start_prev) begin
                    busy         <= 1'b1;
                    done         <= 1'b0;
                    out_of_range <= 1'b0;
                    timeout      <= 1'b0;
                    cycle_count  <= '0;
                    zq_sel       <= 1'b0;
                    zq_swap      <= 1'b0;
                    pu_code      <= 6'd32;
                    pd_code      <= 6'd32;
                    bit_index    <= 3'd5;
                    wait_count   <= WAIT_WIDTH'(SETTLE_CYCLES);
                    state        <= SETTLE;
                end
            end else if (cycle_count == CYCLE_WIDTH'(TIMEOUT_CYCLES)) begin
                busy    <= 1'b0;
                done    <= 1'b1;
                timeout <= 1'b1;
                zq_clk  <= 1'b0;
                state   <= IDLE;
            end else begin
                cycle_count <= cycle_count + 1'b1;

                case (state)
                    SETTLE: begin
                        if (wait_count == 1) begin
                            zq_clk <= 1'b1;
                            state  <= STROBE;
                        end
                        wait_count <= wait_count - 1'b1;
                    end

                    STROBE: begin
                        zq_clk <= 1'b0;
                        state  <= SAMPLE;
                    end

                    SAMPLE: begin
                        wait_count <= WAIT_WIDTH'(SETTLE_CYCLES);
                        state      <= SETTLE;

                        if (bit_index != 3'd0) begin
                            // next trial bit
                            if (zq_sel) pd_code <= result | (6'd1 << (bit_index - 1'b1));
                            else        pu_code <= result | (6'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                        end else if (!zq_swap) begin
                            // second search with the inputs swapped
                            first_code <= result;
                            zq_swap    <= 1'b1;
                            bit_index  <= 3'd5;
                            if (zq_sel) pd_code <= 6'd32;
                            else        pu_code <= 6'd32;
                        end else if (saturated) begin
                            if (zq_sel) pd_code <= result;
                            else        pu_code <= result;
                            out_of_range <= 1'b1;
                            busy         <= 1'b0;
                            done         <= 1'b1;
                            state        <= IDLE;
                        end else if (spread > 6'(MAX_SPREAD)) begin
                            // The two searches disagree by more than any offset can explain, as
                            // with a stuck comparator. Repeat the pair, so only the time-out ends it.
                            zq_swap   <= 1'b0;
                            bit_index <= 3'd5;
                            if (zq_sel) pd_code <= 6'd32;
                            else        pu_code <= 6'd32;
                        end else if (!zq_sel) begin
                            // pull-down search at the averaged pull-up code
                            pu_code   <= average;
                            pd_code   <= 6'd32;
                            zq_sel    <= 1'b1;
                            zq_swap   <= 1'b0;
                            bit_index <= 3'd5;
                        end else begin
                            pd_code <= average;
                            busy    <= 1'b0;
                            done    <= 1'b1;
                            state   <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
