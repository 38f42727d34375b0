`timescale 1ns/1ps
module verilog_or2_bench;
  reg CLK = 1'b0, A0 = 1'b0, A1 = 1'b0;
  wire X;
  integer vector;

  epidom_or2_test gate (X, CLK, A0, A1);

  always @(X) $display("edge %0.3f %b", $realtime, X);

  initial begin
    // evaluation and precharge
    #1 A0 = 1'b1;
    #1 CLK = 1'b1;
    #1 CLK = 1'b0;
    #1 A0 = 1'b0;
    #1 CLK = 1'b1;
    #1 A1 = 1'b1;

    // data fall in evaluation, cleared by precharge
    #1 A1 = 1'b0;
    #0.5 A1 = 1'b1;
    #0.5 CLK = 1'b0;
    #1 CLK = 1'b1;
    #1 CLK = 1'b0;
    #0.5 A1 = 1'b0;
    #0.5 CLK = 1'b1;
    #0.5 A0 = 1'b1;
    #0.5 A1 = 1'b1;
    #0.5 A0 = 1'b0;
    #0.5 CLK = 1'b0;

    // function, with data set during precharge
    #1;
    for (vector = 0; vector < 8; vector = vector + 1) begin
      CLK = 1'b0;
      #1 {A1, A0} = vector[1:0];
      #1 CLK = vector[2];
      #1 $display("vector %b %b %b %b", CLK, A0, A1, X);
    end
    CLK = 1'b0;
    #1 $finish;
  end
endmodule
