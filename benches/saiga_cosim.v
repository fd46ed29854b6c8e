// The controller with its ports packed into one input and one output vector for d_cosim.
module saiga_cosim #(
  parameter integer PRESET_CLOSED = 0,
  parameter integer PRESET_BAND   = 8,
  parameter integer PRESET_ICODE  = 12,
  parameter integer PRESET_PSEL   = 4,
  parameter integer PRESET_MODE   = 0,
  parameter integer PRESET_NDIV   = 16,
  parameter integer IDLE_UPPER    = 0,  // reset value of out[32:16]
  parameter integer IDLE_LOWER    = 0   // reset value of out[15:0]
) (
  input  wire [17:0] in,
  output wire [32:0] out
);

  wire       ref_clk, rst_n, div_clk, lead, lag, reg_we;
  wire [3:0] reg_addr;
  wire [7:0] reg_wdata, reg_rdata;
  wire [3:0] band;
  wire [4:0] icode;
  wire [5:0] ndiv;
  wire [2:0] psel;
  wire       irange, div_rst, pre_vc, pre_fil, loop_en, bias_byp, lock;

  // IDLE is wider than an integer, and vlnggen's shell takes no sized literal
  localparam [32:0] IDLE = {IDLE_UPPER[16:0], IDLE_LOWER[15:0]};

  assign {ref_clk, rst_n, div_clk, lead, lag, reg_addr, reg_wdata, reg_we} = in;

  // d_cosim holds every output at zero until the model first changes it, and
  // the analog blocks settle on that in the operating point. Each bit is
  // therefore sent relative to its reset value (IDLE), and the deck inverts
  // the bits that reset high.
  assign out = {band, icode, irange, ndiv, div_rst, psel, pre_vc, pre_fil, loop_en, bias_byp, lock, reg_rdata} ^ IDLE;

  saiga_ctl #(
    .PRESET_CLOSED(PRESET_CLOSED[0]),
    .PRESET_BAND  (PRESET_BAND[3:0]),
    .PRESET_ICODE (PRESET_ICODE[4:0]),
    .PRESET_PSEL  (PRESET_PSEL[2:0]),
    .PRESET_MODE  (PRESET_MODE[0]),
    .PRESET_NDIV  (PRESET_NDIV[5:0])
  ) controller (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .div_clk  (div_clk),
    .lead     (lead),
    .lag      (lag),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we   (reg_we),
    .reg_rdata(reg_rdata),
    .band     (band),
    .icode    (icode),
    .irange   (irange),
    .ndiv     (ndiv),
    .div_rst  (div_rst),
    .psel     (psel),
    .pre_vc   (pre_vc),
    .pre_fil  (pre_fil),
    .loop_en  (loop_en),
    .bias_byp (bias_byp),
    .lock     (lock)
  );

endmodule
