// Wanted and blocker through the model, aux on and off, at the default code

module blocker_bench;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vs_re = 0.0;
  real vs_im = 0.0;
  logic aux_en = 1'b1;
  logic [1:0] gm_code = 2'd2;
  logic [1:0] cap_code = 2'd2;
  real bb_i, bb_q, port_re, port_im;

  `include "two_tone.svh"

  isaro_model #(.DT(DT)) model (
      .clk, .rst_n, .vs_re, .vs_im, .aux_en, .gm_code, .cap_code,
      .bb_i, .bb_q, .port_re, .port_im);

  // One run from reset, the tones restarted at zero phase
  task automatic run(input logic aux, output real gain_db, output real blocker_dbv);
    real gain_re, gain_im;

    aux_en = aux;
    rst_n = 1'b0;
    clk = 1'b1;
    #1 clk = 1'b0;
    #1 rst_n = 1'b1;
    step_count = 0;
    measure(gain_re, gain_im, blocker_dbv);
    gain_db = 20.0 * $log10($sqrt(gain_re ** 2 + gain_im ** 2));
  endtask

  initial begin
    real gain_on, gain_off, blocker_on, blocker_off, improvement;

    run(1'b1, gain_on, blocker_on);
    run(1'b0, gain_off, blocker_off);
    improvement = blocker_off - blocker_on;

    if (!finite(gain_on) || !finite(gain_off) || !finite(blocker_on) || !finite(blocker_off))
      $fatal(1, "blocker_bench: a figure is not finite");

    $display("model_gain_db = %.4f", gain_on);
    $display("model_inband_loss_db = %.4f", gain_off - gain_on);
    $display("model_blocker_on_db = %.4f", blocker_on);
    $display("model_blocker_off_db = %.4f", blocker_off);
    $display("model_improvement_db = %.4f", improvement);
    $finish(0);
  end

endmodule
