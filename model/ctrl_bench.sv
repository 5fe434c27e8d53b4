// Configuration register driving the model: each write must move the model as it should

module ctrl_bench;

  localparam logic [4:0] DEFAULT_WORD = 5'b1_10_10;

  // register, reset by a falling edge of rst_n below
  logic rst_n = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic cs_n = 1'b1;
  logic lo_clk = 1'b0;
  logic reg_aux_en;
  logic [1:0] reg_gm_code, reg_cap_code;

  isaro_ctrl ctrl (
      .rst_n, .sclk, .sdi, .cs_n, .lo_clk,
      .aux_en(reg_aux_en), .gm_code(reg_gm_code), .cap_code(reg_cap_code));

  // model, from the register or straight from the bench
  logic clk = 1'b0;
  logic model_rst_n = 1'b0;
  real vs_re = 0.0;
  real vs_im = 0.0;
  logic direct = 1'b1;
  logic direct_aux_en = 1'b1;
  logic [1:0] direct_gm_code = 2'd2;
  logic [1:0] direct_cap_code = 2'd2;
  real bb_i, bb_q, port_re, port_im;

  `include "two_tone.svh"
  `include "lo_mon.svh"

  // lo_clk with the monitor's waveform, on the model's time scale of two bench units a step of DT
  localparam real UNITS_PER_PS = 2.0 / (DT * 1e12);
  localparam real LO_PERIOD_UNITS = (LO_MON_HIGH_PS + LO_MON_LOW_PS) * UNITS_PER_PS;

  always begin
    #(LO_MON_LOW_PS * UNITS_PER_PS) lo_clk = 1'b1;
    #(LO_MON_HIGH_PS * UNITS_PER_PS) lo_clk = 1'b0;
  end

  isaro_model #(.DT(DT)) model (
      .clk, .rst_n(model_rst_n), .vs_re, .vs_im,
      .aux_en(direct ? direct_aux_en : reg_aux_en),
      .gm_code(direct ? direct_gm_code : reg_gm_code),
      .cap_code(direct ? direct_cap_code : reg_cap_code),
      .bb_i, .bb_q, .port_re, .port_im);

  int failures = 0;

  task automatic check(string name, bit ok);
    $display("%-18s %s", name, ok ? "pass" : "FAIL");
    if (!ok) failures++;
  endtask

  // serial frame of count bits, MSB first
  task automatic frame(logic [6:0] bits, int count);
    cs_n = 1'b0;
    #10;
    for (int i = count - 1; i >= 0; i--) begin
      sdi = bits[i];
      #10 sclk = 1'b1;
      #10 sclk = 1'b0;
    end
    #10 cs_n = 1'b1;
    #10;
  endtask

  task automatic write(logic [4:0] word);
    frame({2'b00, word}, 5);
  endtask

  task automatic write_and_measure(logic [4:0] word, output real gain_re, output real gain_im,
                                   output real blocker_dbv);
    write(word);
    measure(gain_re, gain_im, blocker_dbv);
  endtask

  function automatic real magnitude(real re, real im);
    return $sqrt(re * re + im * im);
  endfunction

  initial begin
    real ignored_re, ignored_im;
    real direct_on_blocker, direct_off_blocker, reset_blocker;
    real gain_on_re [4], gain_on_im [4], gain_off_re [4], gain_off_im [4];
    real blocker_gm [4], blocker_on_cap [4], blocker_off_cap [4];
    real reference, improvement;
    real aux_share [4];
    bit ordered;

    // model from reset
    clk = 1'b1;
    #1 clk = 1'b0;
    #1 model_rst_n = 1'b1;

    // reference improvement, codes driven straight
    direct = 1'b1;
    direct_aux_en = 1'b1;
    measure(ignored_re, ignored_im, direct_on_blocker);
    direct_aux_en = 1'b0;
    measure(ignored_re, ignored_im, direct_off_blocker);
    reference = direct_off_blocker - direct_on_blocker;
    $display("reference improvement at the default code, codes driven straight: %.4f dB", reference);

    // register reset, then the LO fills the run detector
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #(10 * LO_PERIOD_UNITS);
    check("reset_code", {reg_aux_en, reg_gm_code, reg_cap_code} == DEFAULT_WORD);

    // from here on the register drives the model
    direct = 1'b0;
    measure(ignored_re, ignored_im, reset_blocker);
    write_and_measure(5'b0_10_10, gain_off_re[2], gain_off_im[2], blocker_off_cap[2]);
    improvement = blocker_off_cap[2] - reset_blocker;
    $display("improvement through the register: %.4f dB", improvement);
    check("reset_improvement", improvement > 6.0);
    check("aux_off_write", improvement - reference <= 0.5 && reference - improvement <= 0.5);

    // gm code, each written, so that a wrong reset code does not spill into this check
    for (int code = 0; code < 4; code++) begin
      real wanted_re, wanted_im;
      write_and_measure({1'b1, 2'(code), 2'd2}, wanted_re, wanted_im, blocker_gm[code]);
      if (code == 2) begin
        gain_on_re[2] = wanted_re;
        gain_on_im[2] = wanted_im;
        blocker_on_cap[2] = blocker_gm[2];
      end
    end
    for (int code = 0; code < 4; code++)
      $display("gm code %0d: blocker %.4f dBV", code, blocker_gm[code]);
    check("gm_order", blocker_gm[3] < blocker_gm[2] && blocker_gm[2] < blocker_gm[1]
                      && blocker_gm[1] < blocker_gm[0]);

    // Cap code: a larger C1 lowers the corner and lets more of the aux path through at the
    // wanted offset. We compare the magnitude of that share, |G_on / G_off - 1|, and not the
    // loss in dB, because near the corner the aux path turns the gain partly up and partly
    // down, so that the loss in dB is not monotonic in the code.
    for (int code = 0; code < 4; code++) begin
      real ratio_re, ratio_im, norm;
      if (code != 2) begin
        write_and_measure({1'b1, 2'd2, 2'(code)}, gain_on_re[code], gain_on_im[code],
                          blocker_on_cap[code]);
        write_and_measure({1'b0, 2'd2, 2'(code)}, gain_off_re[code], gain_off_im[code],
                          blocker_off_cap[code]);
      end
      norm = gain_off_re[code] ** 2 + gain_off_im[code] ** 2;
      ratio_re = (gain_on_re[code] * gain_off_re[code] + gain_on_im[code] * gain_off_im[code]) / norm;
      ratio_im = (gain_on_im[code] * gain_off_re[code] - gain_on_re[code] * gain_off_im[code]) / norm;
      aux_share[code] = magnitude(ratio_re - 1.0, ratio_im);
      $display("cap code %0d: wanted loss %.4f dB, aux share %.4f, improvement %.4f dB", code,
               20.0 * $log10(magnitude(gain_off_re[code], gain_off_im[code])
                             / magnitude(gain_on_re[code], gain_on_im[code])),
               aux_share[code], blocker_off_cap[code] - blocker_on_cap[code]);
    end
    ordered = 1'b1;
    for (int code = 1; code < 4; code++) if (!(aux_share[code] > aux_share[code - 1])) ordered = 1'b0;
    check("cap_corner", ordered);

    // short frame writes nothing
    write(DEFAULT_WORD);
    frame(7'b000_0101, 4);
    check("short_frame", {reg_aux_en, reg_gm_code, reg_cap_code} == DEFAULT_WORD);

    // long frame keeps its first five bits
    frame(7'b0_01_01_11, 7);
    check("long_frame", {reg_aux_en, reg_gm_code, reg_cap_code} == 5'b0_01_01);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
