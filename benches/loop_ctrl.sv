// holdpll_ctrl inside the transistor loop
`timescale 1ps / 1ps

module loop_ctrl #(
    parameter logic [3:0] BAND = 4'd8,
    parameter logic [3:0] ICP = 4'd4,
    parameter logic [7:0] TRIM = 8'd128,
    parameter logic RATIO_EIGHT = 1'b1,
    parameter logic [1:0] GAIN_PAIR = 2'd0,
    parameter int LOGIC_DELAY_PS = 300,
    parameter logic START_LOCKED = 1'b0,
    parameter int STANDBY_EDGE = 0,
    parameter int RELEASE_EDGE = 0,
    parameter int STOP_LOCKED_EDGES = 0,
    parameter int STOP_EDGE = 0,
    parameter int HOLDOVER_PS = 0,
    parameter int TRIM_STEP_EDGE = 0
) (
    input  logic [5:0]  in,
    output logic [29:0] out
);

  // Bridge bits, first ngspice node first
  logic above, below, ref_clk, fb, slip, hold;
  assign {above, below, ref_clk, fb, slip, hold} = in;

  logic       bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, ratio, lock, cal_fail;
  logic [2:0] pre_sel;
  logic [3:0] band, icp;
  logic [7:0] trim;
  logic       trim_fast;
  logic [7:0] prdata;
  logic       pready;
  logic       rst_n = 1'b1;

  // Host port, driven on the reference clock
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;

  holdpll_ctrl dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .slip(slip), .hold(hold), .above(above), .below(below),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready),
      .bias_en(bias_en), .vco_en(vco_en), .cp_en(cp_en), .pfd_rst(pfd_rst), .div_rst(div_rst),
      .pre(pre), .pre_sel(pre_sel), .band(band), .icp(icp), .ratio(ratio),
      .lock(lock), .cal_fail(cal_fail), .trim(trim), .trim_fast(trim_fast)
  );

  // Bench outputs: the reference gate and the end of the run
  logic ref_stop = 1'b0;
  logic done = 1'b0;

  // Levels at the operating point
  // The end of GAIN holds the oscillator at the vmid tap. The locked start holds it stopped with the divider in
  // reset, as in standby, and lock low, so that the PFD's hold latch starts clear; lock rises before the first edge.
  localparam logic [29:0] PRESET_GAIN = {
      1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 3'b000, BAND, ICP, RATIO_EIGHT, 1'b0, TRIM, 1'b0, 1'b0, 1'b0
  };
  localparam logic [29:0] PRESET_LOCKED = {
      1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 3'b000, BAND, ICP, RATIO_EIGHT, 1'b0, TRIM, 1'b0, 1'b0, 1'b0
  };
  localparam logic [29:0] PRESET = START_LOCKED ? PRESET_LOCKED : PRESET_GAIN;

  logic [29:0] levels;
  assign levels = {bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, pre_sel, band, icp, ratio, lock, trim, trim_fast,
                   ref_stop, done};

  // Reset, then load the calibration's result
  // Loading state by hierarchical assignment stands in for the 30 us of BIAS, SEARCH and GAIN that a transistor run
  // can't afford. It waits 500 ps so that the first input values from ngspice, which can arrive a time step after
  // zero, land before the reset and can't clock the loaded state.
  logic ready = 1'b0;

  initial begin
    #500 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #1;
    dut.reset_pipe = 2'b11;
    dut.enable = 1'b1;
    dut.ratio_eight = RATIO_EIGHT;
    dut.band = BAND;
    dut.icp = ICP;
    dut.trim = TRIM;
    dut.kept = BAND;
    case (GAIN_PAIR)
      2'd1: dut.gain_pair = dut.PAIR_BOTTOM_MID;
      2'd2: dut.gain_pair = dut.PAIR_MID_TOP;
      default: dut.gain_pair = dut.PAIR_LOW_HIGH;
    endcase
    dut.bias_en = 1'b1;
    dut.vco_en = 1'b0;
    dut.pre_sel = dut.PRE_SEL_MID;
    dut.ratio = RATIO_EIGHT;
    if (START_LOCKED) begin
      // LOCKED at the lock voltage: the first falling edge releases the divider, the next rising edge the loop
      dut.state = dut.LOCKED;
      dut.step = dut.STEP_RUN;
      dut.tap = dut.TAP_MID;
      dut.timer = '0;
      dut.slip_run = '0;
      dut.pre = 1'b0;
      dut.lock_clocked = 1'b1;
      dut.div_run_rise = 1'b1;
      dut.div_run_hold = 1'b1;
      dut.div_run_fall = 1'b0;
    end else begin
      // One cycle of GAIN at the vmid tap before ACQUIRE
      dut.state = dut.GAIN;
      dut.step = dut.STEP_SETTLE;
      dut.tap = dut.TAP_MID;
      dut.timer = 10'd1;
      dut.pre = 1'b1;
      dut.div_run_rise = 1'b1;
      dut.div_run_hold = 1'b1;
      dut.div_run_fall = 1'b1;
    end
    #1 ready = 1'b1;
  end

  // Host writes to CONTROL: setup two edges and access one edge before the edge that takes the write
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [7:0] CONTROL_RUN = {5'b00000, RATIO_EIGHT, 1'b0, 1'b1};
  localparam logic [7:0] CONTROL_STANDBY = CONTROL_RUN | 8'h02;
  localparam int HOST_DELAY_PS = 1000;

  int edge_index = -1;
  int locked_edges = 0;

  always @(posedge ref_clk) begin
    if (ready) begin
      edge_index = edge_index + 1;

      // Request standby, then release it
      if (STANDBY_EDGE > 1 && (edge_index == STANDBY_EDGE - 2 || edge_index == RELEASE_EDGE - 2)) begin
        psel <= #(HOST_DELAY_PS) 1'b1;
        pwrite <= #(HOST_DELAY_PS) 1'b1;
        paddr <= #(HOST_DELAY_PS) ADDR_CONTROL;
        pwdata <= #(HOST_DELAY_PS) (edge_index == STANDBY_EDGE - 2) ? CONTROL_STANDBY : CONTROL_RUN;
      end
      if (STANDBY_EDGE > 1 && (edge_index == STANDBY_EDGE - 1 || edge_index == RELEASE_EDGE - 1)) begin
        penable <= #(HOST_DELAY_PS) 1'b1;
      end
      if (STANDBY_EDGE > 1 && (edge_index == STANDBY_EDGE || edge_index == RELEASE_EDGE)) begin
        psel <= #(HOST_DELAY_PS) 1'b0;
        penable <= #(HOST_DELAY_PS) 1'b0;
        pwrite <= #(HOST_DELAY_PS) 1'b0;
      end

      // One trim code up in lock, 1 ps after the edge so that the register's own update can't overwrite it
      if (TRIM_STEP_EDGE > 0 && edge_index == TRIM_STEP_EDGE) dut.trim <= #1 TRIM + 8'd1;

      // Count locked edges after the release
      if (edge_index > RELEASE_EDGE) locked_edges <= lock ? locked_edges + 1 : 0;
    end
  end

  // Stop the reference after a falling edge, once locked long enough or at the last edge the run allows
  always @(negedge ref_clk) begin
    if (ready && STOP_EDGE > 0 && !ref_stop && edge_index > RELEASE_EDGE
        && (locked_edges >= STOP_LOCKED_EDGES || edge_index >= STOP_EDGE)) begin
      ref_stop <= 1'b1;
      done <= #(HOLDOVER_PS) 1'b1;
    end
  end

  // Outputs relative to the preset, after the registers' clock-to-output
  // d_cosim drives every output low at the operating point, so each bit leaves here as its change from PRESET and
  // the deck's bridge gives it the preset's level at zero.
  logic [29:0] encoded;
  assign encoded = ready ? levels ^ PRESET : '0;

  initial out = '0;
  always @(encoded) out <= #(LOGIC_DELAY_PS) encoded;

endmodule
