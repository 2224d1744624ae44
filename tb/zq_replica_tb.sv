// Comparator output of the ZQ replica model over every code of one leg.
`timescale 1ps/1fs

module zq_replica_tb;

  import model_params::*;

  localparam real CLK_PS = 10000.0;

  string params_dir;
  real rzq_ohm, extra_offset_mv, vref, vhalf;
  int sel, swap, other_code;
  logic [5:0] pu_code, pd_code;
  logic zq_clk = 1'b0, zq_cmp;
  string decisions;

  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "zq_replica_tb: +params=DIR is missing");
    if (!$value$plusargs("rzq=%f", rzq_ohm)) $fatal(1, "zq_replica_tb: +rzq= is missing");
    if (!$value$plusargs("extra_offset_mv=%f", extra_offset_mv)) $fatal(1, "zq_replica_tb: +extra_offset_mv= is missing");
    if (!$value$plusargs("sel=%d", sel)) $fatal(1, "zq_replica_tb: +sel= is missing");
    if (!$value$plusargs("swap=%d", swap)) $fatal(1, "zq_replica_tb: +swap= is missing");
    if (!$value$plusargs("pu_code=%d", other_code)) $fatal(1, "zq_replica_tb: +pu_code= is missing");
    load(params_dir);
  end

  vref_ladder_model ladder (.code(6'd0), .vref(vref), .vhalf(vhalf));

  zq_replica_model zq (
    .pu_code(pu_code), .pd_code(pd_code), .sel(sel[0]), .swap(swap[0]), .clk(zq_clk),
    .rzq_ohm(rzq_ohm), .extra_offset_mv(extra_offset_mv), .vhalf(vhalf), .cmp(zq_cmp)
  );

  // With sel = 0 the pull-up code is swept, with sel = 1 the pull-down code at +pu_code.
  initial begin
    wait (loaded);
    decisions = "";
    for (int code = 0; code < 64; code++) begin
      pu_code = sel ? other_code : code;
      pd_code = code;
      #(CLK_PS) zq_clk = 1'b1;
      #(CLK_PS) zq_clk = 1'b0;
      #(CLK_PS) decisions = {decisions, zq_cmp ? "1" : "0"};
    end
    $display("cmp_by_code = %s", decisions);
    $finish;
  end

endmodule
