// The rx bench's wanted and blocker tones through the model, and their single-bin DFT. Shared
// by the blocker and ctrl benches, so that the model's blocker figure and the register's checks
// are measured one way. Included inside a bench module that declares clk, vs_re, vs_im, bb_i,
// bb_q, port_re and port_im and instantiates the model with DT.

localparam real DT = 0.5e-12;
localparam real PI = 3.14159265358979323846;
localparam real WANTED_OFFSET = 20e6;
localparam real BLOCKER_OFFSET = 80e6;
localparam real WANTED_EMF = 0.632e-3;   // -60 dBm available from 50 ohm
localparam real BLOCKER_EMF = 35.6e-3;   // -25 dBm available from 50 ohm
localparam int SETTLE_STEPS = 600_000;   // 300 ns
localparam int RECORD_STEPS = 200_000;   // 100 ns, 2 periods of the wanted, 8 of the blocker

// model steps since the tones started; the tones run on from one measurement to the next
longint step_count = 0;

function automatic bit finite(real v);
  return v - v == 0.0;
endfunction

// Settle, then take the wanted gain (complex, baseband over port) and the baseband blocker
// (dBV) by single-bin DFT of bb_i + j bb_q and of the port voltage.
task automatic measure(output real gain_re, output real gain_im, output real blocker_dbv);
  real wanted_re = 0.0, wanted_im = 0.0;
  real blocker_re = 0.0, blocker_im = 0.0;
  real port_w_re = 0.0, port_w_im = 0.0;
  real norm;

  for (int n = 0; n < SETTLE_STEPS + RECORD_STEPS; n++) begin
    real t = step_count * DT;
    real phase_w = 2.0 * PI * WANTED_OFFSET * t;
    real phase_b = 2.0 * PI * BLOCKER_OFFSET * t;
    vs_re = WANTED_EMF * $cos(phase_w) + BLOCKER_EMF * $cos(phase_b);
    vs_im = WANTED_EMF * $sin(phase_w) + BLOCKER_EMF * $sin(phase_b);
    clk = 1'b1;
    #1 clk = 1'b0;
    #1;
    step_count++;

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

  norm = port_w_re ** 2 + port_w_im ** 2;
  gain_re = (wanted_re * port_w_re + wanted_im * port_w_im) / norm;
  gain_im = (wanted_im * port_w_re - wanted_re * port_w_im) / norm;
  blocker_dbv = 20.0 * $log10($sqrt(blocker_re ** 2 + blocker_im ** 2) / RECORD_STEPS);
  if (!finite(gain_re) || !finite(gain_im) || !finite(blocker_dbv))
    $fatal(1, "%m: a model figure is not finite");
endtask
