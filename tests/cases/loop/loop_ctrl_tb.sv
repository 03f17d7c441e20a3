// loop_ctrl preset, release order and host writes
`timescale 1ps / 1ps

module loop_ctrl_tb #(
    parameter logic [3:0] BAND = 4'd0,
    parameter logic [3:0] ICP = 4'd0,
    parameter logic [7:0] TRIM = 8'd128,
    parameter logic START_LOCKED = 1'b0,
    parameter int STANDBY_EDGE = 0,
    parameter int RELEASE_EDGE = 0,
    parameter int STOP_LOCKED_EDGES = 0,
    parameter int STOP_EDGE = 0,
    parameter int HOLDOVER_PS = 0,
    parameter int TRIM_STEP_EDGE = 0
);
  logic [5:0] in = 6'b000000;
  logic [29:0] out;
  logic reference_on = 1'b1;

  loop_ctrl #(.BAND(BAND), .ICP(ICP), .TRIM(TRIM), .START_LOCKED(START_LOCKED), .STANDBY_EDGE(STANDBY_EDGE),
              .RELEASE_EDGE(RELEASE_EDGE), .STOP_LOCKED_EDGES(STOP_LOCKED_EDGES), .STOP_EDGE(STOP_EDGE),
              .HOLDOVER_PS(HOLDOVER_PS), .TRIM_STEP_EDGE(TRIM_STEP_EDGE)) dut (.in(in), .out(out));

  // Reference at 100 MHz, rising edge 0 at 1 ns, or at 6 ns after a high start for the locked start
  // The feedback follows it 100 ps late, and the reference stops low once the wrapper gates it.
  initial begin
    if (START_LOCKED) begin
      in[3] = 1'b1;
      #1000 in[3] = 1'b0;
      #5000;
    end else begin
      #1000;
    end
    forever begin
      if (reference_on) in[3] = 1'b1;
      #100 in[2] = 1'b1;
      #4900 in[3] = 1'b0;
      #100 in[2] = 1'b0;
      #4900;
    end
  end

  // The wrapper's reference gate, as the deck applies it
  always @(out[1]) reference_on = !out[1];

  // Print the bridge bits at 100 ps steps
  initial begin
    repeat (12000) begin
      #100 $display("sample %0d %b", $time / 100, out);
    end
    $finish;
  end
endmodule
