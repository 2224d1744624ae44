// Register block of the byte, with the code overrides and their output registers.
`timescale 1ps/1fs

module regs #(
  parameter int          DQ                 = 8,
  parameter logic [31:0] ZQ_LIMIT_CYCLES    = 32'h0010_0000,
  parameter logic [31:0] TRAIN_LIMIT_CYCLES = 32'h0400_0000
) (
  input  logic            clk,
  input  logic            rst_n,

  // PORT
  input  logic [7:0]      reg_addr,
  input  logic            reg_write,
  input  logic [31:0]     reg_wdata,
  output logic [31:0]     reg_rdata,

  // CONTROL
  output logic            start,
  output logic [1:0]      prbs_order,
  output logic            tx_mode_override,
  output logic [1:0]      tx_mode_value,
  output logic            prbs_clear,
  output logic [31:0]     zq_limit,
  output logic [31:0]     train_limit,

  // STATUS
  input  logic [31:0]     status,
  input  logic [DQ-1:0]   prbs_locked,
  input  logic [DQ-1:0]   prbs_error,
  input  logic [16*DQ-1:0] prbs_error_count,
  input  logic [4*DQ-1:0] slip,
  input  logic [DQ-1:0]   word_delay,
  input  logic [31:0]     zq_cycles,
  input  logic [31:0]     train_cycles,
  input  logic [31:0]     prbs_words,

  // CODES FOUND AND CODES DRIVEN
  input  logic [5:0]      pu_found,
  input  logic [5:0]      pd_found,
  input  logic [5:0]      vref_found,
  input  logic [7:0]      delay_found,
  output logic [5:0]      pu_code,
  output logic [5:0]      pd_code,
  output logic [5:0]      vref_code,
  output logic [7:0]      delay_code,
  output logic [2:0]      boost,
  output logic            pu_override,
  output logic            pd_override
);

  // ADDRESSES
  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] STATUS       = 8'h04;
  localparam logic [7:0] PRBS_STATUS  = 8'h08;
  localparam logic [7:0] SLIP         = 8'h0C;
  localparam logic [7:0] WORD_DELAY   = 8'h10;
  localparam logic [7:0] PU           = 8'h14;
  localparam logic [7:0] PD           = 8'h18;
  localparam logic [7:0] VREF         = 8'h1C;
  localparam logic [7:0] DELAY        = 8'h20;
  localparam logic [7:0] BOOST        = 8'h24;
  localparam logic [7:0] ZQ_LIMIT     = 8'h28;
  localparam logic [7:0] TRAIN_LIMIT  = 8'h2C;
  localparam logic [7:0] ZQ_CYCLES    = 8'h30;
  localparam logic [7:0] TRAIN_CYCLES = 8'h34;
  localparam logic [7:0] PRBS_WORDS   = 8'h38;
  localparam logic [7:0] PRBS_ERRORS  = 8'h40;   // one word a DQ

  localparam logic [2:0] BOOST_FOUND = 3'd7;

  // WRITABLE FIELDS
  logic [5:0] pu_value, pd_value, vref_value;
  logic [7:0] delay_value;
  logic [2:0] boost_value;
  logic       vref_override, delay_override, boost_override;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start            <= 1'b1;
      prbs_order       <= 2'd0;
      tx_mode_override <= 1'b0;
      tx_mode_value    <= 2'd0;
      prbs_clear       <= 1'b0;
      zq_limit         <= ZQ_LIMIT_CYCLES;
      train_limit      <= TRAIN_LIMIT_CYCLES;
      pu_value         <= '0;
      pd_value         <= '0;
      vref_value       <= '0;
      delay_value      <= '0;
      boost_value      <= BOOST_FOUND;
      pu_override      <= 1'b0;
      pd_override      <= 1'b0;
      vref_override    <= 1'b0;
      delay_override   <= 1'b0;
      boost_override   <= 1'b0;
    end else begin
      prbs_clear <= 1'b0;
      if (reg_write)
        case (reg_addr)
          CONTROL: begin
            start            <= reg_wdata[0];
            prbs_order       <= reg_wdata[2:1];
            tx_mode_override <= reg_wdata[3];
            tx_mode_value    <= reg_wdata[5:4];
            prbs_clear       <= reg_wdata[8];
          end
          PU:          {pu_override, pu_value}       <= {reg_wdata[16], reg_wdata[13:8]};
          PD:          {pd_override, pd_value}       <= {reg_wdata[16], reg_wdata[13:8]};
          VREF:        {vref_override, vref_value}   <= {reg_wdata[16], reg_wdata[13:8]};
          DELAY:       {delay_override, delay_value} <= {reg_wdata[16], reg_wdata[15:8]};
          BOOST:       {boost_override, boost_value} <= {reg_wdata[16], reg_wdata[10:8]};
          ZQ_LIMIT:    zq_limit    <= reg_wdata;
          TRAIN_LIMIT: train_limit <= reg_wdata;
          default: ;
        endcase
    end

  // CODES DRIVEN
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pu_code    <= '0;
      pd_code    <= '0;
      vref_code  <= '0;
      delay_code <= '0;
      boost      <= BOOST_FOUND;
    end else begin
      pu_code    <= pu_override    ? pu_value    : pu_found;
      pd_code    <= pd_override    ? pd_value    : pd_found;
      vref_code  <= vref_override  ? vref_value  : vref_found;
      delay_code <= delay_override ? delay_value : delay_found;
      boost      <= boost_override ? boost_value : BOOST_FOUND;
    end

  // READ
  // A code word returns the code found beside the override, so that a calibration or training result
  // stays readable while its override is set.
  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    case (reg_addr)
      CONTROL:      read_value = {26'd0, tx_mode_value, tx_mode_override, prbs_order, start};
      STATUS:       read_value = status;
      PRBS_STATUS:  read_value = 32'({prbs_error, prbs_locked});
      SLIP:         read_value = 32'(slip);
      WORD_DELAY:   read_value = 32'(word_delay);
      PU:           read_value = {15'd0, pu_override, 2'd0, pu_value, 2'd0, pu_found};
      PD:           read_value = {15'd0, pd_override, 2'd0, pd_value, 2'd0, pd_found};
      VREF:         read_value = {15'd0, vref_override, 2'd0, vref_value, 2'd0, vref_found};
      DELAY:        read_value = {15'd0, delay_override, delay_value, delay_found};
      BOOST:        read_value = {15'd0, boost_override, 5'd0, boost_value, 5'd0, boost};
      ZQ_LIMIT:     read_value = zq_limit;
      TRAIN_LIMIT:  read_value = train_limit;
      ZQ_CYCLES:    read_value = zq_cycles;
      TRAIN_CYCLES: read_value = train_cycles;
      PRBS_WORDS:   read_value = prbs_words;
      default:
        for (int i = 0; i < DQ; i++)
          if (reg_addr == PRBS_ERRORS + 8'(4 * i))
            read_value = {16'd0, prbs_error_count[16*i +: 16]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;

endmodule
