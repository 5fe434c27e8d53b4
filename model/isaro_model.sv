// Real-number baseband-equivalent model of the ISARO receiver. The RF side (source, LNTA, switch
// quad and the TIA inputs at the LO harmonics) is linear and static at the carrier, so it is
// solved once at start-up into two maps onto the baseband current. The baseband (both TIA pairs
// as measured two-ports, with their high-pass networks and split-gate aux stages) is stepped
// once per clk edge. Every parameter comes from a file that the model bench extracts from the
// block decks at one corner.

module isaro_model #(
    parameter string PARAMS = "tests/cases/model_tt.params",
    parameter real   DT     = 0.5e-12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vs_re,
    input  real        vs_im,
    input  logic       aux_en,
    input  logic [1:0] gm_code,
    input  logic [1:0] cap_code,
    output real        bb_i,
    output real        bb_q,
    output real        port_re,
    output real        port_im
);

  // Signals are envelopes around the LO, v(t) = Re{V exp(j w_lo t)}, and every baseband node
  // is a differential half: X = (x0 - x2)/2 + j (x3 - x1)/2, likewise Y, and bb_i + j bb_q = 2 Y.
  // Common mode is not modelled. In the circuit the cross wiring of the aux path is positive
  // feedback for it, which the TIA's common-mode control holds down.

  // complex arithmetic
  typedef struct {
    real re;
    real im;
  } complex_t;

  function automatic complex_t cnum(real re, real im);
    complex_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic complex_t cadd(complex_t a, complex_t b);
    return cnum(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t csub(complex_t a, complex_t b);
    return cnum(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_t cmul(complex_t a, complex_t b);
    return cnum(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_t cdiv(complex_t a, complex_t b);
    real norm = b.re * b.re + b.im * b.im;
    return cnum((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
  endfunction

  function automatic complex_t cscale(real k, complex_t a);
    return cnum(k * a.re, k * a.im);
  endfunction

  function automatic complex_t cconj(complex_t a);
    return cnum(a.re, -a.im);
  endfunction

  localparam real PI = 3.14159265358979323846;

  // Parameter file

  localparam int NAME_COUNT = 95;
  localparam string NAMES [NAME_COUNT] = '{
      "f_lo", "src_r", "src_c",
      "lnta_gin_re", "lnta_gin_im", "lnta_gf_re", "lnta_gf_im",
      "lnta_gm_re", "lnta_gm_im", "lnta_gout_re", "lnta_gout_im",
      "lnta_zh3_re", "lnta_zh3_im", "lnta_zh5_re", "lnta_zh5_im",
      "lnta_zh7_re", "lnta_zh7_im", "lnta_zh9_re", "lnta_zh9_im",
      "mix_g0", "mix_g1", "mix_g2", "mix_g3", "mix_g4", "mix_g5", "mix_g6", "mix_g7", "mix_g8",
      "mix_g9", "mix_g10", "mix_g11", "mix_g12", "mix_g13", "mix_g14", "mix_g15", "mix_g16",
      "xnode_y1_re", "xnode_y1_im", "xnode_y2_re", "xnode_y2_im",
      "xnode_y3_re", "xnode_y3_im", "xnode_y4_re", "xnode_y4_im",
      "tia_g_xx", "tia_g_xy", "tia_g_yx", "tia_g_yy", "tia_c_xx", "tia_c_xy", "tia_c_yx", "tia_c_yy",
      "tia_lag_xx", "tia_lag_xy", "tia_lag_yx", "tia_lag_yy", "tia_tau",
      "tia_lag2_xx", "tia_lag2_xy", "tia_lag2_yx", "tia_lag2_yy", "tia_tau2", "tia_sat",
      "hpf_c1_code0", "hpf_c1_code1", "hpf_c1_code2", "hpf_c1_code3",
      "hpf_rs_code0", "hpf_rs_code1", "hpf_rs_code2", "hpf_rs_code3",
      "hpf_r1", "hpf_c2", "hpf_r2", "hpf_cg", "aux_cc", "aux_rp", "aux_cp",
      "aux_gmn_code0", "aux_gmn_code1", "aux_gmn_code2", "aux_gmn_code3",
      "aux_gmp_code0", "aux_gmp_code1", "aux_gmp_code2", "aux_gmp_code3",
      "aux_cross0", "aux_cross1", "aux_cross2", "aux_cross3",
      "core_gx_on", "core_gx_off", "core_cx", "aux_cgdn", "aux_cgdp"};

  real value [string];
  string params_path;

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-]digits[.digits][(e|E)[+-]digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_known(string name);
    foreach (NAMES[n]) if (NAMES[n] == name) return 1;
    return 0;
  endfunction

  task automatic read_parameters(string path);
    int fd;
    int number = 0;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "isaro_model: cannot open the parameter file %s", path);

    while ($fgets(line, fd) != 0) begin
      string words[$];
      string word = "";
      number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);

      // words before any '#'
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") break;
        if (is_space(line[i])) begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else begin
          word = {word, string'(line[i])};
        end
      end
      if (word.len() > 0) words.push_back(word);
      if (words.size() == 0) continue;

      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "isaro_model: %s line %0d is not 'name value': %s", path, number, line);
      if (!is_known(words[0]))
        $fatal(1, "isaro_model: %s line %0d: unknown parameter %s", path, number, words[0]);
      if (value.exists(words[0]))
        $fatal(1, "isaro_model: %s line %0d: %s given twice", path, number, words[0]);
      value[words[0]] = words[1].atoreal();
      if (value[words[0]] - value[words[0]] != 0.0)
        $fatal(1, "isaro_model: %s line %0d: %s is not finite", path, number, words[0]);
    end
    $fclose(fd);

    foreach (NAMES[n])
      if (!value.exists(NAMES[n]))
        $fatal(1, "isaro_model: %s gives no %s", path, NAMES[n]);
  endtask

  function automatic real number(string name);
    return value[name];
  endfunction

  function automatic complex_t pair(string name);
    return cnum(number({name, "_re"}), number({name, "_im"}));
  endfunction

  // Model constants

  real src_r;
  complex_t zs;
  complex_t gin, gf, gm, gout;
  complex_t kappa, lambda, port_vs, port_x;
  real tia_g [2][2];
  real tia_c [2][2];
  real tia_lag [2][2];
  real tia_lag2 [2][2];
  real tia_tau, tia_tau2, tia_sat;
  real hpf_c1 [4];
  real hpf_rs [4];
  real hpf_r1, hpf_c2, hpf_r2, hpf_cg;
  real aux_cc, aux_rp, aux_cp, aux_cgdn, aux_cgdp;
  real aux_gmn [4];
  real aux_gmp [4];
  real aux_cross [4];
  real core_gx_on, core_gx_off, core_cx;

  // States of one TIA pair: its input and output, the two through each of the TIA's two
  // lags, then the high-pass and aux gates of each phase that drives its inputs (side 0 on
  // the + input, side 1 on the - input): b between the code switch and C1, a between the
  // caps, g the aux gate, p the aux pMOS gate
  localparam int PAIRS = 2;
  localparam int NODES = 14;
  localparam int I = 0;
  localparam int Q = 1;
  localparam int X = 0;
  localparam int Y = 1;
  localparam int LAG_X = 2;
  localparam int LAG_Y = 3;
  localparam int LAG2_X = 4;
  localparam int LAG2_Y = 5;
  localparam int PHASE [PAIRS][2] = '{'{0, 2}, '{3, 1}};

  function automatic int node_b(int side);
    return 6 + 4 * side;
  endfunction

  function automatic int node_a(int side);
    return 7 + 4 * side;
  endfunction

  function automatic int node_g(int side);
    return 8 + 4 * side;
  endfunction

  function automatic int node_p(int side);
    return 9 + 4 * side;
  endfunction

  // x0, x3 are +X and x2, x1 are -X of their pair (y alike)
  function automatic real side_sign(int side);
    return side == 0 ? 1.0 : -1.0;
  endfunction

  typedef real matrix_t [NODES][NODES];

  real node [PAIRS][NODES];
  matrix_t c_inverse [PAIRS][4];
  real read_sign [4];

  function automatic matrix_t invert(matrix_t m);
    matrix_t inverse;
    for (int r = 0; r < NODES; r++)
      for (int c = 0; c < NODES; c++) inverse[r][c] = (r == c) ? 1.0 : 0.0;

    // Gauss-Jordan with partial pivoting
    for (int c = 0; c < NODES; c++) begin
      int pivot = c;
      real factor;
      for (int r = c + 1; r < NODES; r++)
        if ((m[r][c] < 0 ? -m[r][c] : m[r][c]) > (m[pivot][c] < 0 ? -m[pivot][c] : m[pivot][c]))
          pivot = r;
      if (m[pivot][c] == 0.0) $fatal(1, "isaro_model: the capacitance matrix is singular");
      for (int k = 0; k < NODES; k++) begin
        real t = m[c][k];
        m[c][k] = m[pivot][k];
        m[pivot][k] = t;
        t = inverse[c][k];
        inverse[c][k] = inverse[pivot][k];
        inverse[pivot][k] = t;
      end
      factor = 1.0 / m[c][c];
      for (int k = 0; k < NODES; k++) begin
        m[c][k] *= factor;
        inverse[c][k] *= factor;
      end
      for (int r = 0; r < NODES; r++) begin
        if (r == c) continue;
        factor = m[r][c];
        for (int k = 0; k < NODES; k++) begin
          m[r][k] -= factor * m[c][k];
          inverse[r][k] -= factor * inverse[c][k];
        end
      end
    end
    return inverse;
  endfunction

  // C of one pair at one capacitor code, rows are the state equations
  //   X: tia_c_xx dX + tia_c_xy dY + core_cx dX + sum over sides 1/2 Cgd d(X - k gate)
  //   Y: tia_c_yx dX + tia_c_yy dY, the high-pass takes its current through Rs
  //   lagged X, Y: tia_tau d(lag), tia_tau2 d(lag2)
  //   b: C1 d(b - a), fed from s Y through Rs
  //   a: C1 d(a - b) + C2 d(a - g)
  //   g: C2 d(g - a) + Cg dg + Cc d(g - p) - Cgdn k dX
  //   p: Cc d(p - g) + Cp dp - Cgdp k dX
  // where s is the sign of the output that the phase reads, relative to Y, and k the sign
  // of the side's x, relative to X. Cg and Cp hold the gate-drain capacitances to x.
  function automatic matrix_t capacitance(int p, int code);
    matrix_t c;
    real c1 = hpf_c1[code];
    for (int r = 0; r < NODES; r++)
      for (int k = 0; k < NODES; k++) c[r][k] = 0.0;

    c[X][X] = tia_c[X][X] + core_cx + aux_cgdn + aux_cgdp;
    c[X][Y] = tia_c[X][Y];
    c[Y][X] = tia_c[Y][X];
    c[Y][Y] = tia_c[Y][Y];
    c[LAG_X][LAG_X] = tia_tau;
    c[LAG_Y][LAG_Y] = tia_tau;
    c[LAG2_X][LAG2_X] = tia_tau2;
    c[LAG2_Y][LAG2_Y] = tia_tau2;
    for (int side = 0; side < 2; side++) begin
      int b = node_b(side);
      int a = node_a(side);
      int g = node_g(side);
      int pg = node_p(side);
      real s = read_sign[PHASE[p][side]];
      real k = side_sign(side);
      c[X][g] = -k * aux_cgdn / 2;
      c[X][pg] = -k * aux_cgdp / 2;
      c[g][X] = -k * aux_cgdn;
      c[pg][X] = -k * aux_cgdp;
      c[b][b] = c1;
      c[b][a] = -c1;
      c[a][a] = c1 + hpf_c2;
      c[a][b] = -c1;
      c[a][g] = -hpf_c2;
      c[g][g] = hpf_c2 + hpf_cg + aux_cc;
      c[g][a] = -hpf_c2;
      c[g][pg] = -aux_cc;
      c[pg][pg] = aux_cc + aux_cp;
      c[pg][g] = -aux_cc;
    end
    return c;
  endfunction

  // Mixer harmonic transfer
  //
  // Switch k conducts g_k(t) = sum_p G_p exp(j p (w_lo t - k pi/2)), with G_p = G_-p real
  // (mix_g0 .. mix_g16, measured on the quad driven by the LO generator). A tone at w_lo + w puts
  // components at n w_lo + w on rf_mix for n = 1 mod 4 (V_n), and at every m w_lo + w on the
  // TIA inputs, where x_k carries x_m exp(j (1 - m) k pi/2). The TIA inputs are no short at the
  // LO harmonics (xnode_y, common mode at odd m, differential at even m), which is why the
  // quad is far from the ideal 25% mixer. With two-sided amplitudes, m = 0 being X/2:
  //   rf_mix at n:   I_n = 4 sum G_(n-r) V_r - 4 sum G_(n-m) x_m    (r = n mod 4, all m)
  //                  n = 1: LNTA output, (gm - gf) va / 2 + (gout + gf) V_1 + I_1 = 0
  //                  n != 1: V_n + zh_n I_n = 0, zh_n the LNTA output at |n| w_lo
  //   x_0 at m != 0: sum G_(m-n) V_n - sum G_(m-q) x_q = y_m x_m
  //   x_0 at m = 0:  Ix / 2 = sum G_(-n) V_n - sum G_(-q) x_q        (transparency at baseband)
  //   LNTA input:    (vs - va)/zs = gin va + gf (va - 2 V_1)
  // The system is solved once for vs = 1 and once for X = 1, which gives Ix = kappa vs + lambda X
  // and the port voltage. The LO harmonics' offsets w are left out of zh and y_m.
  localparam int RF_TERMS = 5;
  localparam int RF_ORDER [RF_TERMS] = '{-7, -3, 1, 5, 9};
  localparam int BB_ORDER = 4;
  localparam int HT_SIZE = 1 + RF_TERMS + 2 * BB_ORDER;

  typedef complex_t cmatrix_t [HT_SIZE][HT_SIZE + 1];

  function automatic real conductance(int p);
    return number($sformatf("mix_g%0d", p < 0 ? -p : p));
  endfunction

  // harmonic n of the LNTA output and harmonic m of a TIA input, conjugate at negative order
  function automatic complex_t lnta_harmonic(int n);
    complex_t z = pair($sformatf("lnta_zh%0d", n < 0 ? -n : n));
    return n < 0 ? cconj(z) : z;
  endfunction

  function automatic complex_t node_harmonic(int m);
    complex_t y = pair($sformatf("xnode_y%0d", m < 0 ? -m : m));
    return m < 0 ? cconj(y) : y;
  endfunction

  // unknown index: va, then V_n, then x_m for m = -4..-1, 1..4
  function automatic int rf_index(int n);
    for (int r = 0; r < RF_TERMS; r++) if (RF_ORDER[r] == n) return 1 + r;
    return -1;
  endfunction

  function automatic int bb_index(int m);
    return 1 + RF_TERMS + (m < 0 ? m + BB_ORDER : m + BB_ORDER - 1);
  endfunction

  typedef complex_t cvector_t [HT_SIZE];

  function automatic cvector_t csolve(cmatrix_t m);
    cvector_t answer;
    // Gaussian elimination with partial pivoting, right-hand side in the last column
    for (int c = 0; c < HT_SIZE; c++) begin
      int pivot = c;
      for (int r = c + 1; r < HT_SIZE; r++)
        if (m[r][c].re * m[r][c].re + m[r][c].im * m[r][c].im >
            m[pivot][c].re * m[pivot][c].re + m[pivot][c].im * m[pivot][c].im)
          pivot = r;
      if (m[pivot][c].re == 0.0 && m[pivot][c].im == 0.0)
        $fatal(1, "isaro_model: the mixer's harmonic system is singular");
      for (int k = 0; k <= HT_SIZE; k++) begin
        complex_t t = m[c][k];
        m[c][k] = m[pivot][k];
        m[pivot][k] = t;
      end
      for (int r = c + 1; r < HT_SIZE; r++) begin
        complex_t factor = cdiv(m[r][c], m[c][c]);
        for (int k = c; k <= HT_SIZE; k++) m[r][k] = csub(m[r][k], cmul(factor, m[c][k]));
      end
    end
    for (int r = HT_SIZE - 1; r >= 0; r--) begin
      complex_t sum = m[r][HT_SIZE];
      for (int k = r + 1; k < HT_SIZE; k++) sum = csub(sum, cmul(m[r][k], answer[k]));
      answer[r] = cdiv(sum, m[r][r]);
    end
    return answer;
  endfunction

  // Ix and the port voltage for a source vs and a baseband X
  task automatic harmonic_transfer(complex_t vs, complex_t x_baseband, output complex_t ix,
                                   output complex_t port);
    cmatrix_t m;
    complex_t x0 = cscale(0.5, x_baseband);
    complex_t va;
    complex_t sum;
    cvector_t solution;
    for (int r = 0; r < HT_SIZE; r++)
      for (int k = 0; k <= HT_SIZE; k++) m[r][k] = cnum(0.0, 0.0);

    // LNTA input
    m[0][0] = cadd(cdiv(cnum(1.0, 0.0), zs), cadd(gin, gf));
    m[0][rf_index(1)] = cscale(-2.0, gf);
    m[0][HT_SIZE] = cdiv(vs, zs);

    // rf_mix at each harmonic
    for (int r = 0; r < RF_TERMS; r++) begin
      int n = RF_ORDER[r];
      int row = rf_index(n);
      complex_t scale = n == 1 ? cnum(1.0, 0.0) : lnta_harmonic(n);
      for (int q = 0; q < RF_TERMS; q++)
        m[row][rf_index(RF_ORDER[q])] = cadd(m[row][rf_index(RF_ORDER[q])],
                                              cscale(4.0 * conductance(n - RF_ORDER[q]), scale));
      for (int b = -BB_ORDER; b <= BB_ORDER; b++)
        if (b != 0)
          m[row][bb_index(b)] = cadd(m[row][bb_index(b)], cscale(-4.0 * conductance(n - b), scale));
      m[row][HT_SIZE] = cmul(cscale(4.0 * conductance(n), scale), x0);
      if (n == 1) begin
        m[row][0] = cadd(m[row][0], cscale(0.5, csub(gm, gf)));
        m[row][row] = cadd(m[row][row], cadd(gout, gf));
      end else begin
        m[row][row] = cadd(m[row][row], cnum(1.0, 0.0));
      end
    end

    // TIA inputs at the LO harmonics
    for (int b = -BB_ORDER; b <= BB_ORDER; b++) begin
      int row;
      if (b == 0) continue;
      row = bb_index(b);
      for (int q = 0; q < RF_TERMS; q++)
        m[row][rf_index(RF_ORDER[q])] = cnum(conductance(b - RF_ORDER[q]), 0.0);
      for (int c = -BB_ORDER; c <= BB_ORDER; c++)
        if (c != 0) m[row][bb_index(c)] = cnum(-conductance(b - c), 0.0);
      m[row][row] = csub(m[row][row], node_harmonic(b));
      m[row][HT_SIZE] = cscale(conductance(b), x0);
    end

    solution = csolve(m);

    // baseband current of x_0, doubled to the differential half
    sum = cscale(-conductance(0), x0);
    for (int q = 0; q < RF_TERMS; q++)
      sum = cadd(sum, cscale(conductance(-RF_ORDER[q]), solution[rf_index(RF_ORDER[q])]));
    for (int b = -BB_ORDER; b <= BB_ORDER; b++)
      if (b != 0) sum = csub(sum, cscale(conductance(-b), solution[bb_index(b)]));
    ix = cscale(2.0, sum);

    va = solution[0];
    port = csub(vs, cscale(src_r, cdiv(csub(vs, va), zs)));
  endtask

  // Start-up
  initial begin
    real w_lo;
    params_path = PARAMS;
    void'($value$plusargs("params=%s", params_path));
    read_parameters(params_path);

    // source through the DC block, LNTA at the carrier
    w_lo = 2.0 * PI * value["f_lo"];
    src_r = value["src_r"];
    zs = cnum(src_r, -1.0 / (w_lo * value["src_c"]));
    gin = pair("lnta_gin");
    gf = pair("lnta_gf");
    gm = pair("lnta_gm");
    gout = pair("lnta_gout");

    // mixer, LNTA and source as two linear maps onto Ix and the port voltage
    harmonic_transfer(cnum(1.0, 0.0), cnum(0.0, 0.0), kappa, port_vs);
    harmonic_transfer(cnum(0.0, 0.0), cnum(1.0, 0.0), lambda, port_x);

    foreach (tia_g[r, k]) begin
      automatic string pair_name = {r == X ? "x" : "y", k == X ? "x" : "y"};
      tia_g[r][k] = number({"tia_g_", pair_name});
      tia_c[r][k] = number({"tia_c_", pair_name});
      tia_lag[r][k] = number({"tia_lag_", pair_name});
      tia_lag2[r][k] = number({"tia_lag2_", pair_name});
    end
    tia_tau = value["tia_tau"];
    tia_tau2 = value["tia_tau2"];
    tia_sat = value["tia_sat"];
    hpf_r1 = value["hpf_r1"];
    hpf_c2 = value["hpf_c2"];
    hpf_r2 = value["hpf_r2"];
    hpf_cg = value["hpf_cg"];
    aux_cc = value["aux_cc"];
    aux_rp = value["aux_rp"];
    aux_cp = value["aux_cp"];
    aux_cgdn = value["aux_cgdn"];
    aux_cgdp = value["aux_cgdp"];
    core_gx_on = value["core_gx_on"];
    core_gx_off = value["core_gx_off"];
    core_cx = value["core_cx"];
    for (int k = 0; k < 4; k++) begin
      hpf_c1[k] = number($sformatf("hpf_c1_code%0d", k));
      hpf_rs[k] = number($sformatf("hpf_rs_code%0d", k));
      aux_gmn[k] = number($sformatf("aux_gmn_code%0d", k));
      aux_gmp[k] = number($sformatf("aux_gmp_code%0d", k));
      aux_cross[k] = number($sformatf("aux_cross%0d", k));
    end

    // phase k reads aux_cross y(k+2) + (1 - aux_cross) y(k), and y(k+2) = -y(k)
    for (int p = 0; p < PAIRS; p++)
      for (int side = 0; side < 2; side++)
        read_sign[PHASE[p][side]] = side_sign(side) * (1.0 - 2.0 * aux_cross[PHASE[p][side]]);

    for (int p = 0; p < PAIRS; p++)
      for (int code = 0; code < 4; code++) c_inverse[p][code] = invert(capacitance(p, code));

    for (int p = 0; p < PAIRS; p++)
      for (int k = 0; k < NODES; k++) node[p][k] = 0.0;
  end

  // Time step
  //
  // Forward Euler on C dV/dt = i(V), with the mixer current taken from the same step. It is
  // stable while |1 + lambda DT| < 1 for every mode, so DT < 2 |Re lambda| / |lambda|^2. With
  // the typical values the fastest mode is the code switch's Rs with C1 in series with the gate
  // side, 6 to 7 ps at the fitted 20 to 30 ohm, which allows about 13 ps. The bench holds Rs at
  // 10 ohm or more (2.7 ps allowed), so the default 0.5 ps keeps a margin of 5 there, and a
  // diverging run stops below.
  always @(posedge clk) begin : step
    complex_t vs, x, ix, port;
    real current [NODES];
    real next [PAIRS][NODES];
    real gx, gmn, gmp;

    if (!rst_n) begin
      for (int p = 0; p < PAIRS; p++)
        for (int k = 0; k < NODES; k++) node[p][k] = 0.0;
      bb_i <= 0.0;
      bb_q <= 0.0;
      port_re <= 0.0;
      port_im <= 0.0;
    end else begin
      vs = cnum(vs_re, vs_im);
      x = cnum(node[I][X], node[Q][X]);

      // LNTA, mixer and TIA inputs at the LO harmonics, the maps found at start-up
      ix = cadd(cmul(kappa, vs), cmul(lambda, x));
      port = cadd(cmul(port_vs, vs), cmul(port_x, x));

      // aux Gm and its output conductance at x
      gmn = aux_en ? aux_gmn[gm_code] : 0.0;
      gmp = aux_en ? aux_gmp[gm_code] : 0.0;
      gx = aux_en ? core_gx_on : core_gx_off;

      for (int p = 0; p < PAIRS; p++) begin
        // TIA two-port, direct and lagged conductances
        // The forward conductances into Y fall as 1/(1 + tia_sat Y^2), the output stage's
        // loss of gm at a large swing, which compresses the blocker with the aux off.
        for (int r = X; r <= Y; r++) begin
          current[r] = 0.0;
          for (int k = X; k <= Y; k++) begin
            automatic real term = tia_g[r][k] * node[p][k] + tia_lag[r][k] * node[p][LAG_X + k]
                                  + tia_lag2[r][k] * node[p][LAG2_X + k];
            if (r == Y && k == X) term /= 1.0 + tia_sat * node[p][Y] * node[p][Y];
            current[r] -= term;
          end
          current[LAG_X + r] = node[p][r] - node[p][LAG_X + r];
          current[LAG2_X + r] = node[p][r] - node[p][LAG2_X + r];
        end

        // core load and mixer at the TIA input
        current[X] += -gx * node[p][X] + (p == I ? ix.re : ix.im);

        // aux Gm from both gates into x of each phase, as a differential half
        for (int side = 0; side < 2; side++)
          current[X] += side_sign(side)
                        * -(gmn * node[p][node_g(side)] + gmp * node[p][node_p(side)]) / 2;

        // code switch from the output read, high-pass shunts and the pMOS gate feed; the
        // caps are in C
        for (int side = 0; side < 2; side++) begin
          automatic real rs = hpf_rs[cap_code];
          automatic real feed = (read_sign[PHASE[p][side]] * node[p][Y]
                                 - node[p][node_b(side)]) / rs;
          current[Y] -= read_sign[PHASE[p][side]] * feed / 2;
          current[node_b(side)] = feed;
          current[node_a(side)] = -node[p][node_a(side)] / hpf_r1;
          current[node_g(side)] = -node[p][node_g(side)] / hpf_r2;
          current[node_p(side)] = -node[p][node_p(side)] / aux_rp;
        end

        // dV/dt = C^-1 i(V)
        for (int r = 0; r < NODES; r++) begin
          automatic real slope = 0.0;
          for (int k = 0; k < NODES; k++) slope += c_inverse[p][cap_code][r][k] * current[k];
          next[p][r] = node[p][r] + DT * slope;
        end
      end

      bb_i <= 2.0 * node[I][Y];
      bb_q <= 2.0 * node[Q][Y];
      port_re <= port.re;
      port_im <= port.im;

      for (int p = 0; p < PAIRS; p++)
        for (int k = 0; k < NODES; k++) begin
          if (!(next[p][k] - next[p][k] == 0.0) || next[p][k] > 1e3 || next[p][k] < -1e3)
            $fatal(1, "isaro_model: the baseband diverged, DT = %g s is too long for %s",
                   DT, params_path);
          node[p][k] = next[p][k];
        end
    end
  end

endmodule
