// Bring-up sequencer of the byte, with a time-out on each step.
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
  input  logic        zq_fault,

  // READ TRAINING
  output logic        train_start,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        train_timeout,
  input  logic        align_start,
  input  logic        align_fail,

  // STATUS
  output logic        hold,             // holds the dividers and FIFOs
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [2:0]  step,             // idle, hold, zq, training, passed, failed
  output logic [7:0]  flags,            // see FLAGS
  output logic [31:0] zq_cycles,
  output logic [31:0] train_cycles
);

  typedef enum logic [2:0] {IDLE, HOLD, LAUNCH, WAIT, PASSED, FAILED} state_t;

  // FLAGS
  // [0] ZQ out of range, [1] ZQ time-out, [2] training failed, [3] training time-out, [4] ZQ step
  // limit, [5] training step limit, [6] alignment failed, [7] ZQ comparator fault
  localparam int ALIGN_FLAG = 6;

  state_t      state;
  logic        training;                // second stage
  logic        aligning;                // alignment started in this run
  logic        start_q;
  logic [31:0] cycles;

  assign hold        = state == HOLD;
  assign zq_start    = state == LAUNCH && !training;
  assign train_start = state == LAUNCH && training;
  assign busy        = state == HOLD || state == LAUNCH || state == WAIT;

  // STEP CODE
  always_comb
    case (state)
      HOLD:         step = 3'd1;
      LAUNCH, WAIT: step = training ? 3'd3 : 3'd2;
      PASSED:       step = 3'd4;
      FAILED:       step = 3'd5;
      default:      step = 3'd0;
    endcase

  // STAGE END
  // A leaf's end flags are ignored for two cycles after its start, to avoid taking the last run's
  // held flags as the end of this one.
  logic        stage_end;
  logic        stage_failed;
  logic [31:0] limit;

  always_comb
    if (training) begin
      stage_end    = train_done || train_fail || train_timeout;
      stage_failed = !train_done || train_fail || train_timeout;
      limit        = train_limit;
    end else begin
      stage_end    = zq_done || zq_out_of_range || zq_timeout || zq_fault;
      stage_failed = zq_out_of_range || zq_timeout || zq_fault;
      limit        = zq_limit;
    end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      training     <= 1'b0;
      aligning     <= 1'b0;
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

      // The aligner holds its fail flag until it starts again, so a flag is taken only from an
      // alignment of this run, to avoid reporting the last run's failure.
      if (align_start) aligning <= 1'b1;
      flags[ALIGN_FLAG] <= aligning && align_fail;

      case (state)
        IDLE, PASSED, FAILED:
          if (start && !start_q) begin
            state        <= HOLD;
            training     <= 1'b0;
            aligning     <= 1'b0;
            cycles       <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            flags        <= '0;
            zq_cycles    <= '0;
            train_cycles <= '0;
          end

        HOLD:
          if (cycles == 32'(HOLD_CYCLES - 1))
            state <= LAUNCH;

        LAUNCH: begin
          state  <= WAIT;
          cycles <= '0;
        end

        WAIT: begin
          if (training) train_cycles <= cycles;
          else          zq_cycles    <= cycles;

          if (cycles >= 32'd2 && stage_end) begin
            if (training) flags[3:2] <= {train_timeout, train_fail};
            else          {flags[7], flags[1:0]} <= {zq_fault, zq_timeout, zq_out_of_range};
            if (stage_failed) begin
              state <= FAILED;
              fail  <= 1'b1;
            end else if (training) begin
              state <= PASSED;
              done  <= 1'b1;
            end else begin
              state    <= LAUNCH;
              training <= 1'b1;
            end
          end else if (cycles == limit) begin
            flags[training ? 5 : 4] <= 1'b1;
            state <= FAILED;
            fail  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
