module characterise_top (clk, a0, a1, x);
  input clk, a0, a1;
  output x;
  characterise_or2 u1 (.X(x), .CLK(clk), .A0(a0), .A1(a1));
endmodule
