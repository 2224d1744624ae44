// Word alignment of the byte, and the marker that it looks for.
`timescale 1ps/1fs

module word_align #(
  parameter int DQ            = 8,
  parameter int SETTLE_CYCLES = 3,    // slip change to the first word that shows it
  parameter int LIMIT_CYCLES  = 512
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [16*DQ-1:0] data,
  output logic [4*DQ-1:0]  slip,
  output logic [DQ-1:0]    word_delay,
  output logic [15:0]      marker,
  output logic             busy,
  output logic             done,
  output logic             fail
);

  // MARKER
  // Sent as MARKER0, MARKER1, MARKER2 over and over. MARKER1 is the complement of MARKER0, and
  // MARKER0 differs in at least 6 bits from every other 16-bit slice of the 48-bit cycle, so a few
  // bit errors can't make a wrong slip look right. Runs are at most 4 bits.
  localparam logic [15:0] MARKER0 = 16'hF537;
  localparam logic [15:0] MARKER1 = 16'h0AC8;
  localparam logic [15:0] MARKER2 = 16'h2BC3;

  localparam int DWELL_CYCLES = SETTLE_CYCLES + 3;
  localparam int TIMER_WIDTH  = $clog2(LIMIT_CYCLES + 1);

  typedef enum logic [2:0] {IDLE, SEARCH, CHOOSE, CHECK, FINISH} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             dwell;
  logic [1:0]             tick;     // clk100 cycle modulo the marker length
  logic [DQ-1:0]          found;
  logic [2*DQ-1:0]        phase;
  logic [1:0]             expect_word;

  always_comb
    case (tick)
      2'd0:    marker = MARKER0;
      2'd1:    marker = MARKER1;
      default: marker = MARKER2;
    endcase

  // MARKER HITS
  logic [DQ-1:0] hit0, hit1, hit2;

  always_comb
    for (int i = 0; i < DQ; i++) begin
      hit0[i] = data[16*i +: 16] == MARKER0;
      hit1[i] = data[16*i +: 16] == MARKER1;
      hit2[i] = data[16*i +: 16] == MARKER2;
    end

  // SEARCH PROGRESS
  // Every slip is tried twice, so a marker that reaches the aligner after the first dwell has begun
  // is still found.
  logic [DQ-1:0] seen;
  logic [4:0]    attempt;
  logic          exhausted;

  assign seen      = found | hit0;
  assign exhausted = attempt == 5'd31;

  // PHASES SEEN
  logic [2:0] present;
  logic [1:0] early;
  logic       spread;
  logic       two_phases;

  always_comb begin
    present = '0;
    for (int i = 0; i < DQ; i++)
      present[phase[2*i +: 2]] = 1'b1;
    early  = 2'd0;
    spread = &present;
    two_phases = present == 3'b011 || present == 3'b110 || present == 3'b101;
    if (present == 3'b011) early = 2'd0;
    if (present == 3'b110) early = 2'd1;
    if (present == 3'b101) early = 2'd2;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      dwell       <= '0;
      attempt     <= '0;
      tick        <= '0;
      found       <= '0;
      phase       <= '0;
      expect_word <= '0;
      slip        <= '0;
      word_delay  <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      tick <= (tick == 2'd2) ? 2'd0 : tick + 2'd1;

      if (state != IDLE && state != FINISH)
        timer <= timer + 1'b1;

      case (state)
        IDLE, FINISH:
          if (start) begin
            state      <= SEARCH;
            timer      <= '0;
            dwell      <= '0;
            attempt    <= '0;
            found      <= '0;
            phase      <= '0;
            slip       <= '0;
            word_delay <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
          end

        // Every DQ not yet found steps its slip after watching one marker cycle.
        SEARCH: begin
          dwell <= dwell + 3'd1;
          for (int i = 0; i < DQ; i++)
            if (!found[i] && dwell >= 3'(SETTLE_CYCLES) && hit0[i]) begin
              found[i]         <= 1'b1;
              phase[2*i +: 2]  <= tick;
            end

          if (dwell == 3'(DWELL_CYCLES - 1)) begin
            dwell   <= '0;
            attempt <= attempt + 5'd1;
            for (int i = 0; i < DQ; i++)
              if (!seen[i])
                slip[4*i +: 4] <= slip[4*i +: 4] + 4'd1;
            if (&seen)
              state <= CHOOSE;
            else if (exhausted) begin
              state <= FINISH;
              fail  <= 1'b1;
            end
          end
        end

        // A DQ that sees the marker one word ahead of the rest waits one word.
        CHOOSE: begin
          dwell       <= '0;
          expect_word <= '0;
          if (spread) begin
            state <= FINISH;
            fail  <= 1'b1;
          end else begin
            state <= CHECK;
            for (int i = 0; i < DQ; i++)
              word_delay[i] <= two_phases && phase[2*i +: 2] == early;
          end
        end

        // The whole marker must stand on every DQ in the same cycles.
        CHECK: begin
          if (dwell != 3'(DWELL_CYCLES))
            dwell <= dwell + 3'd1;
          if (dwell >= 3'(SETTLE_CYCLES)) begin
            case (expect_word)
              2'd0:
                if (&hit0)
                  expect_word <= 2'd1;
                else if (|hit0 || dwell == 3'(DWELL_CYCLES)) begin
                  state <= FINISH;
                  fail  <= 1'b1;
                end
              2'd1:
                if (&hit1)
                  expect_word <= 2'd2;
                else begin
                  state <= FINISH;
                  fail  <= 1'b1;
                end
              default:
                if (&hit2) begin
                  state <= FINISH;
                  done  <= 1'b1;
                end else begin
                  state <= FINISH;
                  fail  <= 1'b1;
                end
            endcase
          end
        end

        default: state <= IDLE;
      endcase

      if (state != IDLE && state != FINISH && timer == TIMER_WIDTH'(LIMIT_CYCLES)) begin
        state <= FINISH;
        fail  <= 1'b1;
        done  <= 1'b0;
      end
    end

  assign busy = state != IDLE && state != FINISH;

endmodule
