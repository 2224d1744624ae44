// ZQ calibration of zq_cal on the replica model, from the leg tables and the comparator's values alone.
`timescale 1ps/1fs

module zq_tb;

  import model_params::*;

  localparam real CLK100_PS = 10000.0;
  localparam int RESET_CYCLES = 8;
  localparam int SETTLE_CYCLES = 16;   // the replica's own need
  localparam int LIMIT_CYCLES = 8192;  // past the time-out of zq_cal

  // PLUSARGS
  string params_dir;
  real rzq_ohm, vhalf;

  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "zq_tb: +params=DIR is missing");
    if (!$value$plusargs("rzq=%f", rzq_ohm)) $fatal(1, "zq_tb: +rzq= is missing");
    if (!$value$plusargs("vddq=%f", vddq)) $fatal(1, "zq_tb: +vddq= is missing");
    if (!$value$plusargs("vhalf_v=%f", vhalf_v)) $fatal(1, "zq_tb: +vhalf_v= is missing");
    if (!$value$plusargs("zq_offset_mv=%f", zq_offset_mv)) $fatal(1, "zq_tb: +zq_offset_mv= is missing");
    if (!(rzq_ohm > 0.0)) $fatal(1, "zq_tb: +rzq=%f is not a resistance", rzq_ohm);
    if (!(vddq > 0.0) || !finite(vddq)) $fatal(1, "zq_tb: +vddq=%f is not a supply", vddq);
    if (!(vhalf_v > 0.0) || !(vhalf_v < vddq)) $fatal(1, "zq_tb: +vhalf_v=%f lies outside 0 to VDDQ", vhalf_v);
    if (!finite(zq_offset_mv)) $fatal(1, "zq_tb: +zq_offset_mv is not finite");

    // Only the leg tables are read, so the other parameter files need not exist.
    corner = "";
    read_code_table(params_dir, LEG_PU);
    read_code_table(params_dir, LEG_PD);
    vhalf = vhalf_v;
    loaded = 1;
  end

  // CLOCK AND RESET
  logic clk100 = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #(CLK100_PS / 2) clk100 = !clk100;

  // CALIBRATION
  logic busy, done, out_of_range, fault, timeout, pu_overridden, pd_overridden;
  logic [5:0] pu_found, pd_found, pu_code, pd_code;
  logic zq_sel, zq_swap, zq_clk, zq_cmp;

  // Two cycles over the replica's settling count, as byte_phy places zq_cal behind its code registers.
  zq_cal #(.SETTLE_CYCLES(SETTLE_CYCLES + 2)) dut (
    .clk(clk100), .rst_n, .start, .zq_cmp, .pu_override(1'b0), .pd_override(1'b0),
    .busy, .done, .out_of_range, .fault, .timeout, .pu_overridden, .pd_overridden,
    .pu_code(pu_found), .pd_code(pd_found), .zq_sel, .zq_swap, .zq_clk
  );

  // CODE REGISTERS
  always_ff @(posedge clk100 or negedge rst_n)
    if (!rst_n) begin
      pu_code <= '0;
      pd_code <= '0;
    end else begin
      pu_code <= pu_found;
      pd_code <= pd_found;
    end

  zq_replica_model zq (
    .pu_code, .pd_code, .sel(zq_sel), .swap(zq_swap), .clk(zq_clk),
    .rzq_ohm, .extra_offset_mv(0.0), .vhalf, .cmp(zq_cmp)
  );

  // SETTLING CHECK
  // The replica model has no settling, so a firing too soon after a change would go unnoticed.
  int early_firings = 0;
  realtime change_ps = 0.0, edge_ps;

  always @(pu_code or pd_code or zq_sel or zq_swap) change_ps = $realtime;

  always @(posedge zq_clk) begin
    edge_ps = $realtime;
    #1;
    if (rst_n && edge_ps - change_ps < SETTLE_CYCLES * CLK100_PS) early_firings++;
  end

  // SEQUENCE
  int cycles = 0;

  initial begin
    wait (loaded);
    repeat (RESET_CYCLES) @(posedge clk100);
    @(negedge clk100) rst_n = 1'b1;
    repeat (2) @(posedge clk100);
    @(negedge clk100) start = 1'b1;
    @(negedge clk100) start = 1'b0;
    while (!done && cycles < LIMIT_CYCLES) begin
      @(posedge clk100);
      cycles++;
    end
    repeat (2) @(posedge clk100);

    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("zq_out_of_range = %0d", out_of_range);
    $display("zq_fault = %0d", fault);
    $display("zq_timeout = %0d", timeout || !done);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", early_firings + int'(!done));
    $finish;
  end

endmodule
