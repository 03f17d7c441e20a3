// holdpll_ctrl inside the transistor loop
`timescale 1ps / 1ps

module loop_ctrl #(
    parameter logic [3:0] BAND = 4'd8,
    parameter logic [3:0] ICP = 4'd4,
    parameter logic RATIO_EIGHT = 1'b1,
    parameter int LOGIC_DELAY_PS = 300
) (
    input  logic [2:0]  in,
    output logic [17:0] out
);

  // Bridge bits, first ngspice node first
  logic ref_clk, fb, slip;
  assign {ref_clk, fb, slip} = in;

  logic       bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, ratio, lock, cal_fail;
  logic [1:0] pre_sel;
  logic [3:0] band, icp;
  logic [7:0] prdata;
  logic       pready;
  logic       rst_n = 1'b1;

  holdpll_ctrl dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .slip(slip),
      .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h0), .pwdata(8'h00),
      .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .vco_en(vco_en), .cp_en(cp_en), .pfd_rst(pfd_rst), .div_rst(div_rst),
      .pre(pre), .pre_sel(pre_sel), .band(band), .icp(icp), .ratio(ratio),
      .lock(lock), .cal_fail(cal_fail)
  );

  // Levels at the end of GAIN, with the oscillator held for the operating point
  localparam logic [17:0] PRESET = {
      1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 2'b00, BAND, ICP, RATIO_EIGHT, 1'b0
  };

  logic [17:0] levels;
  assign levels = {bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, pre_sel, band, icp, ratio, lock};

  // Reset, then load the calibration's result
  // Loading state by hierarchical assignment stands in for the 30 us of BIAS, SEARCH and GAIN that a transistor run
  // can't afford. The timer leaves one cycle of GAIN at the vmid tap before ACQUIRE.
  logic ready = 1'b0;

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #1;
    dut.reset_pipe = 2'b11;
    dut.enable = 1'b1;
    dut.ratio_eight = RATIO_EIGHT;
    dut.state = dut.GAIN;
    dut.step = dut.STEP_SETTLE;
    dut.tap = dut.TAP_MID;
    dut.timer = 10'd1;
    dut.band = BAND;
    dut.icp = ICP;
    dut.kept = BAND;
    dut.bias_en = 1'b1;
    dut.vco_en = 1'b0;
    dut.pre = 1'b1;
    dut.pre_sel = dut.PRE_SEL_MID;
    dut.ratio = RATIO_EIGHT;
    dut.div_rst_rise = 1'b0;
    dut.div_rst_hold = 1'b0;
    dut.div_rst_fall = 1'b0;
    #1 ready = 1'b1;
  end

  // Outputs relative to the preset, after the registers' clock-to-output
  // d_cosim drives every output low at the operating point, so each bit leaves here as its change from PRESET and
  // the deck's bridge gives it the preset's level at zero.
  logic [17:0] encoded;
  assign encoded = ready ? levels ^ PRESET : '0;

  initial out = '0;
  always @(encoded) out <= #(LOGIC_DELAY_PS) encoded;

endmodule
