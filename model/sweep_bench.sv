// Gain against offset from 1 to 200 MHz, aux on and off, at the default code

module sweep_bench;

  localparam real DT = 0.5e-12;
  localparam real PI = 3.14159265358979323846;
  localparam real TONE_EMF = 1e-3;
  localparam int SETTLE_STEPS = 600_000;    // 300 ns
  localparam int RECORD_STEPS = 2_000_000;  // 1 us, a whole period of every tone on the 1 MHz grid

  // log spaced, with the wanted (20 MHz) and blocker (80 MHz) offsets added
  localparam int TONES = 40;
  localparam int OFFSET_MHZ [TONES] = '{
      1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 15, 17, 19, 20, 21, 23, 26,
      29, 32, 35, 40, 44, 49, 55, 61, 68, 76, 80, 84, 94, 105, 116, 130, 145, 161, 180, 200};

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

  // The model is linear and every tone sits on its own bin, so all tones run together.
  // Each tone's phasor exp(j w n DT) is advanced by one rotation a step, which keeps the
  // trigonometry out of the loop and drifts by about n times the rounding of one step.
  task automatic run(input logic aux, output real gain_db [TONES]);
    real rot_re [TONES], rot_im [TONES], step_re [TONES], step_im [TONES];
    real bb_acc_re [TONES], bb_acc_im [TONES], port_acc_re [TONES], port_acc_im [TONES];

    for (int k = 0; k < TONES; k++) begin
      rot_re[k] = 1.0;
      rot_im[k] = 0.0;
      step_re[k] = $cos(2.0 * PI * OFFSET_MHZ[k] * 1e6 * DT);
      step_im[k] = $sin(2.0 * PI * OFFSET_MHZ[k] * 1e6 * DT);
      bb_acc_re[k] = 0.0;
      bb_acc_im[k] = 0.0;
      port_acc_re[k] = 0.0;
      port_acc_im[k] = 0.0;
    end

    aux_en = aux;
    rst_n = 1'b0;
    clk = 1'b1;
    #1 clk = 1'b0;
    #1 rst_n = 1'b1;

    for (int n = 0; n < SETTLE_STEPS + RECORD_STEPS; n++) begin
      real sum_re = 0.0;
      real sum_im = 0.0;
      for (int k = 0; k < TONES; k++) begin
        sum_re += rot_re[k];
        sum_im += rot_im[k];
      end
      vs_re = TONE_EMF * sum_re;
      vs_im = TONE_EMF * sum_im;
      clk = 1'b1;
      #1 clk = 1'b0;
      #1;

      for (int k = 0; k < TONES; k++) begin
        real next_re = rot_re[k] * step_re[k] - rot_im[k] * step_im[k];
        real next_im = rot_re[k] * step_im[k] + rot_im[k] * step_re[k];

        // single-bin DFT, outputs of this edge belong to the rotation before the advance
        if (n >= SETTLE_STEPS) begin
          bb_acc_re[k] += bb_i * rot_re[k] + bb_q * rot_im[k];
          bb_acc_im[k] += bb_q * rot_re[k] - bb_i * rot_im[k];
          port_acc_re[k] += port_re * rot_re[k] + port_im * rot_im[k];
          port_acc_im[k] += port_im * rot_re[k] - port_re * rot_im[k];
        end
        rot_re[k] = next_re;
        rot_im[k] = next_im;
      end
    end

    for (int k = 0; k < TONES; k++) begin
      gain_db[k] = 20.0 * $log10($sqrt(bb_acc_re[k] ** 2 + bb_acc_im[k] ** 2)
                                   / $sqrt(port_acc_re[k] ** 2 + port_acc_im[k] ** 2));
      if (!finite(gain_db[k]))
        $fatal(1, "sweep_bench: the gain at %0d MHz is not finite", OFFSET_MHZ[k]);
    end
  endtask

  initial begin
    string csv_path;
    int fd;
    real gain_on [TONES];
    real gain_off [TONES];

    if ($value$plusargs("csv=%s", csv_path) == 0) $fatal(1, "sweep_bench: give +csv=PATH");

    run(1'b1, gain_on);
    run(1'b0, gain_off);

    fd = $fopen(csv_path, "w");
    if (fd == 0) $fatal(1, "sweep_bench: cannot write %s", csv_path);
    $fdisplay(fd, "offset_mhz,gain_on_db,gain_off_db");
    for (int k = 0; k < TONES; k++)
      $fdisplay(fd, "%0d,%.4f,%.4f", OFFSET_MHZ[k], gain_on[k], gain_off[k]);
    $fclose(fd);
    $display("sweep_bench: %0d offsets written to %s", TONES, csv_path);
    $finish(0);
  end

endmodule
