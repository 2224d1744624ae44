`timescale 1ps/1fs

// ZQ calibration of the pull-up and pull-down legs by successive approximation.
module zq_cal #(
    parameter int SETTLE_CYCLES  = 16,
    parameter int TIMEOUT_CYCLES = 4096,
    // Two searches of one leg with the inputs swapped land 2 x 20 mV apart on the sensed node for a
    // comparator at the 20 mV offset bound. The smallest node step is 3.22 mV a code at ss (VDDQ 1.71 V,
    // pull-up from code 62 to 63 against 240 ohm), so the searches are 12.4 codes apart and their
    // rounded codes at most 13. One code of margin is added, and a wider spread is a comparator fault.
    parameter int MAX_SPREAD     = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zq_cmp,
    input  logic       pu_override,
    input  logic       pd_override,
    output logic       busy,
    output logic       done,
    output logic       out_of_range,
    output logic       fault,
    output logic       timeout,
    output logic       pu_overridden,   // search skipped in the last run
    output logic       pd_overridden,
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
    logic                   confirming;
    logic [1:0]             firing;        // confirmation firing, two at the lower code, two above
    logic [2:0]             decisions;
    logic [5:0]             search_code;   // result of the search being confirmed
    logic [5:0]             first_code;    // result of the search with zq_swap = 0

    // DECISION
    logic       above;
    logic       keep;
    logic [5:0] trial;
    logic [5:0] result;

    // With swap the comparator sees the node on its negative input, so its output is inverted.
    assign above  = zq_cmp ^ zq_swap;
    assign keep   = zq_sel ? above : !above;
    assign trial  = zq_sel ? pd_code : pu_code;

    always_comb begin
        result = trial;
        result[bit_index] = keep;
    end

    // CONFIRMATION
    // A search that ends on code c is fired twice at c and twice at c + 1. A working comparator keeps
    // c and rejects c + 1 both times. At the ends of the range only the side that exists is checked:
    // code 0 may be rejected, and a search at 63 is fired at 62 and 63, which must both be kept.
    logic [5:0] lower;
    logic       confirmed;

    assign lower     = (search_code == 6'd63) ? 6'd62 : search_code;
    assign confirmed = decisions[0] == decisions[1] && decisions[2] == keep &&
                       (decisions[0] || search_code == 6'd0) &&
                       keep == (search_code == 6'd63);

    // PAIR OF SEARCHES
    logic [5:0] average;
    logic [5:0] spread;
    logic       saturated;

    assign average   = 6'((7'(first_code) + 7'(search_code) + 7'd1) >> 1);
    assign spread    = (first_code > search_code) ? first_code - search_code
                                                  : search_code - first_code;
    assign saturated = (first_code == 6'd0  && search_code == 6'd0) ||
                       (first_code == 6'd63 && search_code == 6'd63);

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            start_prev    <= 1'b0;
            wait_count    <= '0;
            cycle_count   <= '0;
            bit_index     <= 3'd5;
            confirming    <= 1'b0;
            firing        <= 2'd0;
            decisions     <= 3'd0;
            search_code   <= 6'd0;
            first_code    <= 6'd0;
            busy          <= 1'b0;
            done          <= 1'b0;
            out_of_range  <= 1'b0;
            fault         <= 1'b0;
            timeout       <= 1'b0;
            pu_overridden <= 1'b0;
            pd_overridden <= 1'b0;
            pu_code       <= 6'd32;
            pd_code       <= 6'd32;
            zq_sel        <= 1'b0;
            zq_swap       <= 1'b0;
            zq_clk        <= 1'b0;
        end else begin
            start_prev <= start;

            if (state == IDLE) begin
                if (start && !start_prev) begin
                    done          <= pu_override && pd_override;
                    busy          <= !(pu_override && pd_override);
                    out_of_range  <= 1'b0;
                    fault         <= 1'b0;
                    timeout       <= 1'b0;
                    pu_overridden <= pu_override;
                    pd_overridden <= pd_override;
                    cycle_count   <= '0;
                    confirming    <= 1'b0;
                    zq_sel        <= pu_override;
                    zq_swap       <= 1'b0;
                    bit_index     <= 3'd5;
                    wait_count    <= WAIT_WIDTH'(SETTLE_CYCLES);

                    // An overridden leg keeps the code that it was last calibrated to.
                    if (!pu_override) pu_code <= 6'd32;
                    if (!pd_override) pd_code <= 6'd32;
                    if (!(pu_override && pd_override)) state <= SETTLE;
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
                        // Every firing waits the full settling count, repeats included, so that
                        // each decision is made as in the offset search of the replica.
                        wait_count <= WAIT_WIDTH'(SETTLE_CYCLES);
                        state      <= SETTLE;

                        if (!confirming) begin
                            if (bit_index != 3'd0) begin
                                // next trial bit
                                if (zq_sel) pd_code <= result | (6'd1 << (bit_index - 1'b1));
                                else        pu_code <= result | (6'd1 << (bit_index - 1'b1));
                                bit_index <= bit_index - 1'b1;
                            end else begin
                                // confirmation at the result
                                search_code <= result;
                                confirming  <= 1'b1;
                                firing      <= 2'd0;
                                if (zq_sel) pd_code <= (result == 6'd63) ? 6'd62 : result;
                                else        pu_code <= (result == 6'd63) ? 6'd62 : result;
                            end
                        end else if (firing != 2'd3) begin
                            decisions[firing] <= keep;
                            firing            <= firing + 1'b1;
                            if (firing == 2'd1) begin
                                if (zq_sel) pd_code <= lower + 6'd1;
                                else        pu_code <= lower + 6'd1;
                            end
                        end else begin
                            confirming <= 1'b0;
                            bit_index  <= 3'd5;

                            if (!confirmed) begin
                                if (zq_sel) pd_code <= 6'd32;
                                else        pu_code <= 6'd32;
                                fault <= 1'b1;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (!zq_swap) begin
                                // second search with the inputs swapped
                                first_code <= search_code;
                                zq_swap    <= 1'b1;
                                if (zq_sel) pd_code <= 6'd32;
                                else        pu_code <= 6'd32;
                            end else if (saturated) begin
                                if (zq_sel) pd_code <= search_code;
                                else        pu_code <= search_code;
                                out_of_range <= 1'b1;
                                busy         <= 1'b0;
                                done         <= 1'b1;
                                state        <= IDLE;
                            end else if (spread > 6'(MAX_SPREAD)) begin
                                if (zq_sel) pd_code <= 6'd32;
                                else        pu_code <= 6'd32;
                                fault <= 1'b1;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (!zq_sel && !pd_overridden) begin
                                // pull-down search at the averaged pull-up code
                                pu_code <= average;
                                pd_code <= 6'd32;
                                zq_sel  <= 1'b1;
                                zq_swap <= 1'b0;
                            end else begin
                                if (zq_sel) pd_code <= average;
                                else        pu_code <= average;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                state <= IDLE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
