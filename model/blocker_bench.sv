// Wanted and blocker through the model, aux on and off, at the default code

module blocker_bench;

  localparam real DT = 0.5e-12;
  localparam real PI = 3.14159265358979323846;
  localparam real WANTED_OFFSET = 20e6;
  localparam real BLOCKER_OFFSET = 80e6;
  localparam real WANTED_EMF = 0.632e-3;
  localparam real BLOCKER_EMF = 35.6e-3;
  localparam int SETTLE_STEPS = 600_000;  // 300 ns
  localparam int RECORD_STEPS = 200_000;  // 100 ns, 2 periods of the wanted, 8 of the blocker

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vs_re = 0.0;
  real vs_im = 0.0;
  logic aux_en = 1'b1;
  logic [1:0] gm_code = 2'd2;
  logic [1:0] cap_code = 2'd2;
  real bb_i, bb_q, port_re, port_im;

  isaro_model #(.DT(DT)) model (
      .clk, .rst_n, .vs_re, .vs_im, .aux_en, .gm_code, .cap_code,
      .bb_i, .bb_q, .port_re, .port_im);

  function automatic bit finite(real v);
    return v - v == 0.0;
  endfunction

  // One run from reset: single-bin DFT of bb_i + j bb_q and of the port voltage
  task automatic run(input logic aux, output real gain_db, output real blocker_dbv);
    real wanted_re = 0.0, wanted_im = 0.0;
    real blocker_re = 0.0, blocker_im = 0.0;
    real port_w_re = 0.0, port_w_im = 0.0;

    aux_en = aux;
    rst_n = 1'b0;
    clk = 1'b1;
    #1 clk = 1'b0;
    #1 rst_n = 1'b1;

    for (int n = 0; n < SETTLE_STEPS + RECORD_STEPS; n++) begin
      real t = n * DT;
      real phase_w = 2.0 * PI * WANTED_OFFSET * t;
      real phase_b = 2.0 * PI * BLOCKER_OFFSET * t;
      vs_re = WANTED_EMF * $cos(phase_w) + BLOCKER_EMF * $cos(phase_b);
      vs_im = WANTED_EMF * $sin(phase_w) + BLOCKER_EMF * $sin(phase_b);
      clk = 1'b1;
      #1 clk = 1'b0;
      #1;

      // outputs of this edge belong to time t
      if (n >= SETTLE_STEPS) begin
        wanted_re += bb_i * $cos(phase_w) + bb_q * $sin(phase_w);
        wanted_im += bb_q * $cos(phase_w) - bb_i * $sin(phase_w);
        blocker_re += bb_i * $cos(phase_b) + bb_q * $sin(phase_b);
        blocker_im += bb_q * $cos(phase_b) - bb_i * $sin(phase_b);
        port_w_re += port_re * $cos(phase_w) + port_im * $sin(phase_w);
        port_w_im += port_im * $cos(phase_w) - port_re * $sin(phase_w);
      end
    end

    gain_db = 20.0 * $log10($sqrt(wanted_re ** 2 + wanted_im ** 2)
                              / $sqrt(port_w_re ** 2 + port_w_im ** 2));
    blocker_dbv = 20.0 * $log10($sqrt(blocker_re ** 2 + blocker_im ** 2) / RECORD_STEPS);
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
