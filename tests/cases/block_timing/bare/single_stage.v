module bare_block (clk, word, word_any);
  input clk;
  input word;
  output word_any;

  wire high;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(word), .RESET_B(high), .Q(word_any));
endmodule
