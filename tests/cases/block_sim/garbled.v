// the pin connections of domino_clock lack their comma
module epidom_block (clk, word, nibble_any, byte_any, half_any, word_any);
 input clk;
 input [31:0] word;
 output [7:0] nibble_any;
 output [3:0] byte_any;
 output [1:0] half_any;
 output word_any;

 wire domino_clk;

 sg13g2_buf_8 domino_clock (.A(clk)
    .X(domino_clk));
endmodule
