// Bring-up sequencer: datapath reset, ZQ calibration, read training, then done or fail.
`timescale 1ps/1fs

module bringup #(
  parameter int HOLD_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,            // a rising level starts a run
  input  logic [31:0] zq_limit,
  input  logic [31:0] train_limit,

  // ZQ CALIBRATION
  output logic        zq_start,
  input  logic        zq_done,
  input  logic        zq_out_of_range,
  input  logic        zq_timeout,

  // READ TRAINING
  output logic        train_start,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        train_timeout,

  // STATUS
  output logic        hold,             // holds the dividers and FIFOs
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [2:0]  step,
  output logic [5:0]  flags,            // zq range, zq timeout, train fail, train timeout, zq step, train step
  output logic [31:0] zq_cycles,
  output logic [31:0] train_cycles
);

  typedef enum logic [2:0] {
    IDLE, HOLD, ZQ_START, ZQ_WAIT, TRAIN_START, TRAIN_WAIT, PASSED, FAILED
  } state_t;

  state_t      state;
  logic        start_q;
  logic [31:0] cycles;
  logic        zq_end, train_end;

  assign step        = state;
  assign hold        = state == HOLD;
  assign zq_start    = state == ZQ_START;
  assign train_start = state == TRAIN_START;
  assign busy        = state != IDLE && state != PASSED && state != FAILED;

  // A leaf's end flags are ignored for two cycles after its start, to avoid taking the last run's
  // held flags as the end of this one.
  assign zq_end    = cycles >= 32'd2 && (zq_done || zq_out_of_range || zq_timeout);
  assign train_end = cycles >= 32'd2 && (train_done || train_fail || train_timeout);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      start_q      <= 1'b0;
      cycles       <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      flags        <= '0;
      zq_cycles    <= '0;
      train_cycles <= '0;
    end else begin
      start_q <= start;
      cycles  <= cycles + 32'd1;

      case (state)
        IDLE, PASSED, FAILED:
          if (start && !start_q) begin
            state        <= HOLD;
            cycles       <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            flags        <= '0;
            zq_cycles    <= '0;
            train_cycles <= '0;
          end

        HOLD:
          if (cycles == 32'(HOLD_CYCLES - 1))
            state <= ZQ_START;

        ZQ_START: begin
          state  <= ZQ_WAIT;
          cycles <= '0;
        end

        ZQ_WAIT: begin
          zq_cycles <= cycles;
          if (zq_end) begin
            flags[1:0] <= {zq_timeout, zq_out_of_range};
            if (zq_timeout || zq_out_of_range) begin
              state <= FAILED;
              fail  <= 1'b1;
            end else begin
              state <= TRAIN_START;
            end
          end else if (cycles == zq_limit) begin
            flags[4] <= 1'b1;
            state    <= FAILED;
            fail     <= 1'b1;
          end
        end

        TRAIN_START: begin
          state  <= TRAIN_WAIT;
          cycles <= '0;
        end

        TRAIN_WAIT: begin
          train_cycles <= cycles;
          if (train_end) begin
            flags[3:2] <= {train_timeout, train_fail};
            if (train_done && !train_fail && !train_timeout) begin
              state <= PASSED;
              done  <= 1'b1;
            end else begin
              state <= FAILED;
              fail  <= 1'b1;
            end
          end else if (cycles == train_limit) begin
            flags[5] <= 1'b1;
            state    <= FAILED;
            fail     <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
