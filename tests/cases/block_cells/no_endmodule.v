module tiny (clk,
    word,
    any);
 input clk;
 input [3:0] word;
 output any;

 wire domino_clk;
 wire \part_x[0] ;

 sg13g2_buf_8 domino_clock (.A(clk),
    .X(domino_clk));
 epidom_or4_fb_1 \nibble[0].gate  (.X(\part_x[0] ),
    .CLK(domino_clk),
    .A0(word[0]),
    .A1(word[1]),
    .A2(word[2]),
    .A3(word[3]));
 epidom_or8_fb_1 byte_gate (.X(any),
    .CLK(domino_clk),
    .A0(\part_x[0] ),
    .A1(word[0]),
    .A2(word[1]),
    .A3(word[2]),
    .A4(word[3]),
    .A5(word[0]),
    .A6(word[1]),
    .A7(word[2]));
 epidom_or16_fb_1 \half[0].gate  (.X(),
    .CLK(domino_clk),
    .A0(word[0]), .A1(word[1]), .A2(word[2]), .A3(word[3]),
    .A4(word[0]), .A5(word[1]), .A6(word[2]), .A7(word[3]),
    .A8(word[0]), .A9(word[1]), .A10(word[2]), .A11(word[3]),
    .A12(word[0]), .A13(word[1]), .A14(word[2]), .A15(word[3]));
