// Strobe through the delay line model with one code change while edges are in flight.
`timescale 1ps/1fs

module delay_line_tb;

  import model_params::*;

  localparam real HALF_PERIOD_PS = 625.0;
  localparam int EDGES = 64;

  string params_dir;
  int code_before, code_after;
  real switch_ps, last_edge_ps, shortest_high_ps, shortest_low_ps;
  logic strobe = 1'b0, out, outb;
  logic [7:0] code;
  int edges_in = 0, edges_out = 0, outb_mismatches = 0;

  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "delay_line_tb: +params=DIR is missing");
    if (!$value$plusargs("code_before=%d", code_before)) $fatal(1, "delay_line_tb: +code_before= is missing");
    if (!$value$plusargs("code_after=%d", code_after)) $fatal(1, "delay_line_tb: +code_after= is missing");
    if (!$value$plusargs("switch_ps=%f", switch_ps)) $fatal(1, "delay_line_tb: +switch_ps= is missing");
    load(params_dir);
  end

  dqs_delay_line_model line (.in(strobe), .code(code), .out(out), .outb(outb));

  // The strobe toggles every 625 ps from t = 625 ps, so its rising edges fall on odd multiples.
  initial begin
    wait (loaded);
    code = code_before;
    fork
      begin
        #(switch_ps - $realtime) code = code_after;
      end
      repeat (EDGES) begin
        #(HALF_PERIOD_PS) strobe = !strobe;
        edges_in++;
      end
    join
    #(rise_delay_ps(code_before) + fall_delay_ps(code_before) + rise_delay_ps(code_after) + fall_delay_ps(code_after));
    $display("edges_in = %0d", edges_in);
    $display("edges_out = %0d", edges_out);
    $display("shortest_high_ps = %.3f", shortest_high_ps);
    $display("shortest_low_ps = %.3f", shortest_low_ps);
    $display("outb_mismatches = %0d", outb_mismatches);
    $finish;
  end

  initial begin
    shortest_high_ps = 1.0e9;
    shortest_low_ps = 1.0e9;
  end

  // Level times count from the first edge out, after the initial value at t = 0.
  always @(out) if ($realtime > 0.0) begin
    if (edges_out > 0 && out && $realtime - last_edge_ps < shortest_low_ps) shortest_low_ps = $realtime - last_edge_ps;
    if (edges_out > 0 && !out && $realtime - last_edge_ps < shortest_high_ps) shortest_high_ps = $realtime - last_edge_ps;
    last_edge_ps = $realtime;
    edges_out++;
    #1 if (outb !== !out) outb_mismatches++;
  end

endmodule
