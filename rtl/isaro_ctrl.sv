// The configuration register of the receiver, written over a three-wire serial port and driving
// the aux path and high-pass static pins. A frame is cs_n low and five sclk rising edges, MSB
// first, and the register takes the word on the fifth bit. The aux path is only enabled once an
// 8-stage chain clocked by lo_clk has filled with ones, because with the LO stopped the aux loop
// has too little phase margin.

module isaro_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       lo_clk,
    output logic       aux_en,
    output logic [1:0] gm_code,
    output logic [1:0] cap_code
);

  localparam int WORD_BITS = 5;
  localparam int LO_STAGES = 8;

  // reset code
  localparam logic       AUX_RESET = 1'b1;
  localparam logic [1:0] GM_RESET  = 2'd2;
  localparam logic [1:0] CAP_RESET = 2'd2;

  logic [WORD_BITS-1:0] config_word;
  logic [WORD_BITS-2:0] shift;
  logic [2:0]           bit_count;
  logic [LO_STAGES-1:0] lo_seen;
  logic                 frame_rst_n;

  // serial port
  // The bit count and shift are held clear while cs_n is high, so every frame starts at bit 0.
  assign frame_rst_n = rst_n & ~cs_n;

  always_ff @(posedge sclk or negedge frame_rst_n) begin
    if (!frame_rst_n) begin
      bit_count <= '0;
      shift     <= '0;
    end else if (bit_count < 3'(WORD_BITS)) begin
      bit_count <= bit_count + 3'd1;
      shift     <= {shift[WORD_BITS-3:0], sdi};
    end
  end

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      config_word <= {AUX_RESET, GM_RESET, CAP_RESET};
    else if (bit_count == 3'(WORD_BITS - 1))
      config_word <= {shift, sdi};
  end

  // LO running detect
  always_ff @(posedge lo_clk or negedge rst_n) begin
    if (!rst_n)
      lo_seen <= '0;
    else
      lo_seen <= {lo_seen[LO_STAGES-2:0], 1'b1};
  end

  // static pins
  assign aux_en   = config_word[4] & lo_seen[LO_STAGES-1];
  assign gm_code  = config_word[3:2];
  assign cap_code = config_word[1:0];

endmodule
