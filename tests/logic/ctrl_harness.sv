// holdpll_ctrl harness for the cocotb cases

`timescale 1ps / 1ps

module ctrl_harness (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       bias_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       pre,
    output logic [2:0] pre_sel,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic       ratio,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] trim,
    output logic       trim_fast
);

  // One cycle's events from Python in one word: the window's two flags, a toggle, the hold level and its delay, the
  // slip level and its delay, and up to three feedback edges, each in ps after the word is written (all ones for
  // none). The window's flags change just after the falling edge, as the comparator's latch moves them.
  localparam int FB_PULSE = 1000;
  localparam int WINDOW_DELAY = 5200;
  localparam logic [15:0] NONE = 16'hFFFF;

  logic [80:0] cycle_events = {4'b0000, 14'd0, 1'b0, 14'd0, NONE, NONE, NONE};
  logic        fb = 1'b0;
  logic        slip = 1'b0;
  logic        hold_set = 1'b0;
  logic        above = 1'b0;
  logic        below = 1'b0;

  // Gate the reference while ref_clk is low, so that Python can stop and restart it without a short pulse
  logic ref_present = 1'b1;
  logic ref_gated;

  assign ref_gated = ref_clk && ref_present;

  // The PFD clears hold as soon as lock falls
  logic hold;

  assign hold = hold_set && lock;

  // Wake Python once a cycle, 1 ps after the ungated reference edge, when the registers have settled
  logic sample = 1'b0;

  always @(posedge ref_clk) sample <= #1 !sample;

  // The logic with a scaled tracking wait, or with its own default
`ifdef TRACK_WAIT_CYCLES
  holdpll_ctrl #(.TRACK_WAIT_CYCLES(`TRACK_WAIT_CYCLES)) ctrl (.ref_clk(ref_gated), .*);
`else
  holdpll_ctrl ctrl (.ref_clk(ref_gated), .*);
`endif

  // Everything the model reads, in one word for one read a cycle
  logic [49:0] observed;
  assign observed = {ctrl.below_seen, ctrl.above_seen, ctrl.count_done, ctrl.count_value, ctrl.step, trim_fast, trim,
                     ref_present, ctrl.state, lock, ratio, pfd_rst, div_rst, cp_en, vco_en, pre_sel, pre, icp, band};

  // Play one cycle's events without waking Python for each edge
  task automatic pulse(input logic [15:0] at);
    if (at != NONE) begin
      #(at) fb = 1'b1;
      #(FB_PULSE) fb = 1'b0;
    end
  endtask

  task automatic settle_slip(input logic [13:0] delay, input logic level);
    #(delay) slip = level;
  endtask

  task automatic settle_hold(input logic [13:0] delay, input logic level);
    #(delay) hold_set = level;
  endtask

  task automatic settle_window(input logic above_level, input logic below_level);
    #(WINDOW_DELAY);
    above = above_level;
    below = below_level;
  endtask

  // Words are at least a reference cycle apart, so each fork reads settled values
  always @(cycle_events) begin
    fork
      pulse(cycle_events[47:32]);
      pulse(cycle_events[31:16]);
      pulse(cycle_events[15:0]);
      settle_slip(cycle_events[61:48], cycle_events[62]);
      settle_hold(cycle_events[76:63], cycle_events[77]);
      settle_window(cycle_events[79], cycle_events[80]);
    join_none
  end

endmodule
