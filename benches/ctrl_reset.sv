// Reset test of isaro_ctrl in Icarus
`timescale 1ns / 1ps

module ctrl_reset;

  logic       rst_n;
  logic       sclk;
  logic       sdi;
  logic       cs_n;
  logic       lo_clk;
  wire        aux_en;
  wire  [1:0] gm_code;
  wire  [1:0] cap_code;

  int unknowns;
  int default_errors;

  isaro_ctrl dut (
      .rst_n(rst_n),
      .sclk(sclk),
      .sdi(sdi),
      .cs_n(cs_n),
      .lo_clk(lo_clk),
      .aux_en(aux_en),
      .gm_code(gm_code),
      .cap_code(cap_code)
  );

  `include "lo_mon.svh"

  // one LO period of the monitor's waveform
  task automatic lo_cycle();
    #(LO_MON_LOW_PS / 1000.0) lo_clk = 1'b1;
    #(LO_MON_HIGH_PS / 1000.0) lo_clk = 1'b0;
  endtask

  // Count unknown bits, and bits that differ from the default code (x counts there too).
  task automatic check(input string label, input logic aux_expected);
    logic [4:0] outputs;
    logic [4:0] expected;
    outputs  = {aux_en, gm_code, cap_code};
    expected = {aux_expected, 2'd2, 2'd2};
    foreach (outputs[i]) begin
      if ($isunknown(outputs[i])) unknowns++;
      if (outputs[i] !== expected[i]) default_errors++;
    end
    $display("%-22s aux_en %b (default %b)  gm_code %0d (default 2)  cap_code %0d (default 2)",
             label, aux_en, aux_expected, gm_code, cap_code);
  endtask

  initial begin
    unknowns       = 0;
    default_errors = 0;

    // Inputs leave x at 1 ns, not at time 0, so that every flop sees the reset edge
    // whichever process starts first.
    #1;
    rst_n  = 1'b0;
    sclk   = 1'b0;
    sdi    = 1'b0;
    cs_n   = 1'b1;
    lo_clk = 1'b0;
    #20;
    check("in reset", 1'b0);

    // released, no frame and no LO
    rst_n = 1'b1;
    #100;
    check("released, LO stopped", 1'b0);

    // The aux path must stay off until the eighth LO edge.
    repeat (3) lo_cycle();
    check("after 3 LO cycles", 1'b0);
    repeat (4) lo_cycle();
    check("after 7 LO cycles", 1'b0);
    lo_cycle();
    check("after 8 LO cycles", 1'b1);
    repeat (8) lo_cycle();
    check("after 16 LO cycles", 1'b1);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_default_errors = %0d", default_errors);
    $finish(0);
  end

endmodule
