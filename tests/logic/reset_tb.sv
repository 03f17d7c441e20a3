// holdpll_ctrl reset test

`timescale 1ns / 1ps

module reset_tb;

  logic       ref_tick = 1'b0;
  logic       ref_run = 1'b1;
  logic       ref_clk;
  logic       rst_n = 1'bx;
  logic       fb = 1'b0;
  logic       slip = 1'b0;
  logic       hold = 1'bx;
  logic       above = 1'bx;
  logic       below = 1'bx;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;

  logic [7:0] prdata;
  logic       pready;
  logic       bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, ratio, lock, cal_fail;
  logic [2:0] pre_sel;
  logic [3:0] band, icp;
  logic [7:0] trim;
  logic       trim_fast;

  int unknowns = 0;
  int checks = 0;

  holdpll_ctrl dut (.*);

  // Reference, stopped and restarted while low
  always #5 ref_tick = !ref_tick;

  assign ref_clk = ref_tick && ref_run;

  // The PFD clears hold when lock falls
  always @(negedge lock) hold = 1'b0;

  // Feedback at 100 MHz once the oscillator runs
  always begin
    #3.7;
    if (vco_en === 1'b1 && div_rst === 1'b0) fb = 1'b1;
    #5;
    fb = 1'b0;
    #1.3;
  end

  // Count unknown output bits
  task automatic check(input string label);
    logic [38:0] outputs;
    int found;
    outputs = {prdata, pready, bias_en, vco_en, cp_en, pfd_rst, div_rst, pre, pre_sel, band, icp, ratio, lock,
               cal_fail, trim, trim_fast};
    found = 0;
    for (int i = 0; i < 39; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    end
    checks++;
    unknowns += found;
    if (found != 0) $display("# %s: %0d unknown output bits (%b)", label, found, outputs);
  endtask

  // Read every address
  task automatic check_reads(input string label);
    psel = 1'b1;
    for (int address = 0; address < 16; address++) begin
      paddr = 4'(address);
      #0.1;
      check($sformatf("%s, read of address %0d", label, address));
    end
    psel = 1'b0;
    paddr = 4'h0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic wait_lock(input string label);
    int waited;
    waited = 0;
    while (lock !== 1'b1 && waited < 12000) begin
      @(posedge ref_clk);
      waited++;
    end
    #1;
    check(label);
    if (lock !== 1'b1) $fatal(1, "%s: no lock within 12000 cycles", label);
  endtask

  initial begin
    $display("# reset test: reset from power-up");
    #0.1;
    rst_n = 1'b0;
    #0.9;
    check("power-up reset, before any clock edge");
    repeat (4) @(posedge ref_clk);
    #1;
    check("power-up reset, after clock edges");
    check_reads("power-up reset");

    hold = 1'b0;
    above = 1'b0;
    below = 1'b0;
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    check("after release");
    check_reads("after release");

    // Reset once the loop runs
    $display("# reset test: reset while searching");
    write_register(4'h0, 8'h05);
    repeat (900) @(posedge ref_clk);
    #2.1;
    rst_n = 1'b0;
    #0.5;
    check("reset asserted while searching");
    repeat (3) @(posedge ref_clk);
    #1;
    check_reads("reset while searching");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    check("after second release");

    // Reset in the fine search, once the trim has left the search code
    $display("# reset test: reset in the fine search");
    write_register(4'h0, 8'h05);
    wait (trim !== 8'd128);
    repeat (100) @(posedge ref_clk);
    #2.1;
    if (trim_fast !== 1'b1) $fatal(1, "trim_fast low in the fine search");
    rst_n = 1'b0;
    #0.5;
    check("reset asserted in the fine search");
    repeat (3) @(posedge ref_clk);
    #1;
    check_reads("reset in the fine search");
    if (trim !== 8'd128 || trim_fast !== 1'b0) $fatal(1, "trim not at the search code in reset");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    check("after the fine search's release");

    // Lock, take a hold from the PFD, and lock again
    $display("# reset test: hold from the PFD and loss of the reference in lock");
    write_register(4'h0, 8'h05);
    wait_lock("first lock");
    @(negedge ref_clk);
    hold = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1;
    check("hold from the PFD in lock");
    if (lock !== 1'b0 || hold !== 1'b0) $fatal(1, "hold from the PFD kept lock");
    wait_lock("lock after the hold");

    // Stop the reference, let the watchdog force the outputs, then reset with the reference stopped
    @(negedge ref_clk);
    ref_run = 1'b0;
    #300;
    check("reference stopped in lock");
    check_reads("reference stopped in lock");
    if (lock !== 1'b0 || cp_en !== 1'b0 || pfd_rst !== 1'b1) $fatal(1, "watchdog did not force the outputs");
    rst_n = 1'b0;
    #0.5;
    check("reset asserted with the reference stopped");
    check_reads("reset with the reference stopped");
    #2;
    ref_run = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1;
    check_reads("reset after the reference returned");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    check("after third release");
    check_reads("after third release");

    // Track one code down in lock, then reset while vctrl is above the window
    $display("# reset test: reset while tracking");
    write_register(4'h0, 8'h05);
    wait_lock("lock before tracking");
    begin
      logic [7:0] locked_trim;
      int waited;
      locked_trim = trim;
      @(negedge ref_clk);
      below = 1'b1;
      waited = 0;
      while (trim === locked_trim && waited < 36100) begin
        @(posedge ref_clk);
        waited++;
      end
      #1;
      check("trim step in lock");
      if (trim !== locked_trim - 8'd1) $fatal(1, "tracking did not step the trim from %0d", locked_trim);
    end
    @(negedge ref_clk);
    below = 1'b0;
    above = 1'b1;
    repeat (100) @(posedge ref_clk);
    #2.1;
    rst_n = 1'b0;
    #0.5;
    check("reset asserted while tracking");
    repeat (3) @(posedge ref_clk);
    #1;
    check_reads("reset while tracking");
    if (trim !== 8'd128) $fatal(1, "trim not at the search code in reset");
    above = 1'b0;
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    check("after fourth release");

    $display("# reset test: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
