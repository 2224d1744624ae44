// Top of the logic for one byte of eight DQ and a strobe.
`timescale 1ps/1fs

module byte_phy #(
  parameter int DQ = 8
) (
  input  logic            clk100,
  input  logic            clk200,
  input  logic            rst_n,

  // REGISTER PORT
  input  logic [7:0]      reg_addr,
  input  logic            reg_write,
  input  logic [31:0]     reg_wdata,
  output logic [31:0]     reg_rdata,

  // MISSION DATA
  input  logic [16*DQ-1:0] tx_data,
  output logic [16*DQ-1:0] rx_data,
  output logic            rx_valid,
  output logic            done,
  output logic            fail,

  // SERIALIZERS AND DEMULTIPLEXERS
  output logic [8*DQ-1:0] ser_data,
  input  logic [DQ-1:0]   wclk,
  input  logic [8*DQ-1:0] rx_word,
  output logic            div_rst,

  // ANALOG CONTROL
  output logic [5:0]      pu_code,
  output logic [5:0]      pd_code,
  output logic [5:0]      vref_code,
  output logic [7:0]      delay_code,
  output logic [2:0]      boost,
  output logic            zq_sel,
  output logic            zq_swap,
  output logic            zq_clk,
  input  logic            zq_cmp,

  // TRAINING TRACE
  output logic            map_valid,
  output logic [5:0]      map_vref,
  output logic [7:0]      map_delay,
  output logic            map_pass
);

  // RESETS
  logic rst100_n, rst200_n;

  reset_sync reset100 (.clk(clk100), .arst_n(rst_n), .rst_n(rst100_n));
  reset_sync reset200 (.clk(clk200), .arst_n(rst_n), .rst_n(rst200_n));

  // REGISTERS
  logic            start;
  logic [1:0]      prbs_order;
  logic            tx_mode_override;
  logic [1:0]      tx_mode_value;
  logic            prbs_clear;
  logic [31:0]     zq_limit, train_limit;
  logic [31:0]     status;
  logic [DQ-1:0]   chk_locked, chk_error;
  logic [16*DQ-1:0] chk_count;
  logic [4*DQ-1:0] slip;
  logic [DQ-1:0]   word_delay;
  logic [31:0]     zq_cycles, train_cycles;
  logic [31:0]     prbs_words;
  logic [5:0]      pu_found, pd_found, vref_found;
  logic [7:0]      delay_found;
  logic            pu_override, pd_override;
  logic [7:0]      delay_register;   // regs' choice, read back only

  regs #(.DQ(DQ)) registers (
    .clk(clk100), .rst_n(rst100_n),
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .start, .prbs_order, .tx_mode_override, .tx_mode_value, .prbs_clear, .zq_limit, .train_limit,
    .status, .prbs_locked(chk_locked), .prbs_error(chk_error), .prbs_error_count(chk_count),
    .slip, .word_delay, .zq_cycles, .train_cycles, .prbs_words,
    .pu_found, .pd_found, .vref_found, .delay_found,
    .pu_code, .pd_code, .vref_code, .delay_code(delay_register), .boost, .pu_override, .pd_override
  );

  // DELAY OVERRIDE
  // The DELAY register's override fields are decoded here as well, so that read_train, not regs,
  // moves the line and can hold the dividers across the step.
  localparam logic [7:0] DELAY_ADDRESS = 8'h20;

  logic       delay_override;
  logic [7:0] delay_request;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      delay_override <= 1'b0;
      delay_request  <= 8'd0;
    end else if (reg_write && reg_addr == DELAY_ADDRESS) begin
      delay_override <= reg_wdata[16];
      delay_request  <= reg_wdata[15:8];
    end

  // BRING-UP
  logic       zq_start, zq_busy, zq_done, zq_out_of_range, zq_timeout, zq_fault;
  logic       pu_overridden, pd_overridden;
  logic       train_start, train_busy, train_done, train_fail, train_timeout;
  logic       align_start, align_fail;
  logic       hold, bringup_busy;
  logic [2:0] step;
  logic [7:0] flags;

  bringup sequencer (
    .clk(clk100), .rst_n(rst100_n), .start, .zq_limit, .train_limit,
    .zq_start, .zq_done, .zq_out_of_range, .zq_timeout, .zq_fault,
    .train_start, .train_done, .train_fail, .train_timeout, .align_start, .align_fail,
    .hold, .busy(bringup_busy), .done, .fail, .step, .flags, .zq_cycles, .train_cycles
  );

  // ZQ CALIBRATION
  // zq_cmp is not synchronised. The comparator is fired by zq_clk, a clk100 register, and zq_cal
  // reads it two clk100 cycles later, so the return is timed as a two-cycle path. The codes reach the
  // legs through the code registers one cycle after zq_cal sets them, so its settling count is two
  // cycles over the 16 that the replica needs.
  zq_cal #(.SETTLE_CYCLES(18)) zq (
    .clk(clk100), .rst_n(rst100_n), .start(zq_start), .zq_cmp, .pu_override, .pd_override,
    .busy(zq_busy), .done(zq_done), .out_of_range(zq_out_of_range), .fault(zq_fault),
    .timeout(zq_timeout), .pu_overridden, .pd_overridden,
    .pu_code(pu_found), .pd_code(pd_found), .zq_sel, .zq_swap, .zq_clk
  );

  // READ TRAINING
  logic       train_div_rst, fifo_rst, chk_clear;
  logic       align_busy, align_done;
  logic [1:0] train_tx_mode;

  read_train #(.DQ(DQ)) training (
    .clk(clk100), .rst_n(rst100_n), .start(train_start), .delay_override, .delay_request,
    .chk_locked, .chk_error, .align_done, .align_fail,
    .busy(train_busy), .done(train_done), .fail(train_fail), .timeout(train_timeout),
    .vref_code(vref_found), .delay_code(delay_found), .div_rst(train_div_rst), .fifo_rst,
    .chk_clear, .align_start, .tx_mode(train_tx_mode),
    .map_valid, .map_vref, .map_delay, .map_pass
  );

  // STROBE DELAY CODE
  // One register stage, as regs gives the other codes, so the line still moves a cycle after the hold.
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) delay_code <= 8'd0;
    else           delay_code <= delay_found;

  // STATUS
  assign status = {13'd0, pd_overridden, pu_overridden, flags[7], step, align_busy, train_busy,
                   zq_busy, flags[5:4], flags[6], flags[3:0], fail, done, bringup_busy};

  // DATAPATH RESETS
  // fifo_hold_n leaves a register, so it can clear the FIFOs of the wclk domains asynchronously
  // without a glitch from the gates that form it.
  logic fifo_hold_n;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      div_rst     <= 1'b1;
      fifo_hold_n <= 1'b0;
    end else begin
      div_rst     <= train_div_rst || hold;
      fifo_hold_n <= !(fifo_rst || hold);
    end

  // WORD ALIGNMENT
  logic [16*DQ-1:0] aligned;
  logic [15:0]      marker;

  word_align #(.DQ(DQ)) aligner (
    .clk(clk100), .rst_n(rst100_n), .start(align_start), .data(aligned),
    .slip, .word_delay, .marker, .busy(align_busy), .done(align_done), .fail(align_fail)
  );

  // TRANSMIT SOURCE
  // Modes 0 (mission) and 3 send tx_data.
  localparam logic [1:0] TX_PRBS   = 2'd1;
  localparam logic [1:0] TX_MARKER = 2'd2;

  logic [1:0]       tx_mode;
  logic [16*DQ-1:0] prbs_data;
  logic [16*DQ-1:0] tx_word;

  assign tx_mode = tx_mode_override ? tx_mode_value : train_tx_mode;

  always_comb
    for (int i = 0; i < DQ; i++)
      case (tx_mode)
        TX_PRBS:   tx_word[16*i +: 16] = prbs_data[16*i +: 16];
        TX_MARKER: tx_word[16*i +: 16] = marker;
        default:   tx_word[16*i +: 16] = tx_data[16*i +: 16];
      endcase

  // LANES
  // Seeds differ per DQ so that neighbours never carry the same bits.
  for (genvar i = 0; i < DQ; i++) begin : lane
    localparam logic [30:0] SEED = 31'(32'h1 + 32'h0101_0137 * i);

    prbs_gen #(.SEED(SEED)) generator (
      .clk(clk100), .rst_n(rst100_n), .order(prbs_order), .data(prbs_data[16*i +: 16])
    );

    tx_gearbox transmit (
      .clk100, .rst100_n, .clk200, .rst200_n,
      .word(tx_word[16*i +: 16]), .ser_data(ser_data[8*i +: 8])
    );

    rx_gearbox receive (
      .wclk(wclk[i]), .clk200, .clk100, .rst100_n, .fifo_arst_n(fifo_hold_n),
      .rx_word(rx_word[8*i +: 8]), .slip(slip[4*i +: 4]), .word_delay(word_delay[i]),
      .data(aligned[16*i +: 16])
    );

    prbs_check monitor (
      .clk(clk100), .rst_n(rst100_n), .order(prbs_order), .clear(chk_clear || prbs_clear),
      .data(aligned[16*i +: 16]), .locked(chk_locked[i]), .error(chk_error[i]),
      .error_count(chk_count[16*i +: 16])
    );
  end

  // WORDS CHECKED
  // Words in which every DQ was locked, since the last clear, for the bit count behind an error
  // rate. It stops at its top value.
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n)
      prbs_words <= '0;
    else if (chk_clear || prbs_clear)
      prbs_words <= '0;
    else if (&chk_locked && !(&prbs_words))
      prbs_words <= prbs_words + 32'd1;

  // MISSION READ DATA
  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      rx_data  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_data  <= aligned;
      rx_valid <= done && !train_busy;
    end

endmodule
