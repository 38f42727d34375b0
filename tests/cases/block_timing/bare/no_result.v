module bare_block (clk, word, word_any);
  input clk;
  input word;
  output word_any;

  wire high;
  wire launched;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(word), .RESET_B(high), .Q(launched));
  sg13g2_buf_1 drive (.A(word), .X(word_any));
endmodule
