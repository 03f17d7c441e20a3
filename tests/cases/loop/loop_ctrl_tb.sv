// loop_ctrl preset and release order
`timescale 1ps / 1ps

module loop_ctrl_tb #(
    parameter logic [3:0] BAND = 4'd0,
    parameter logic [3:0] ICP = 4'd0
);
  logic [2:0] in = 3'b000;
  logic [17:0] out;

  loop_ctrl #(.BAND(BAND), .ICP(ICP)) dut (.in(in), .out(out));

  // Reference at 100 MHz, first rising edge at 1 ns
  initial begin
    #1000;
    forever begin
      in[2] = 1'b1;
      #5000 in[2] = 1'b0;
      #5000;
    end
  end

  // Print the bridge bits before the first edge and after each of the first three
  initial begin
    #900 $display("sample 0.9 %b", out);
    #1300 $display("sample 1.2 %b", out);
    #10000 $display("sample 11.2 %b", out);
    #10000 $display("sample 21.2 %b", out);
    #10000 $display("sample 31.2 %b", out);
    $finish;
  end
endmodule
