// any-bit detector on a registered 32-bit word, built from epidom domino gates
module epidom_block (
  input  wire        clk,
  input  wire [31:0] word,
  output reg  [7:0]  nibble_any,
  output reg  [3:0]  byte_any,
  output reg  [1:0]  half_any,
  output reg         word_any,
  output reg         pair_any
);

  reg  [31:0] launch;
  wire        domino_clk;
  wire [7:0]  nibble_x;
  wire [3:0]  byte_x;
  wire [1:0]  half_x;
  wire        word_x;
  wire        pair_x;

  // launch on the falling edge of clk, where the precharge starts, so the
  // inputs settle while the gates precharge
  always @(negedge clk)
    launch <= word;

  // the gates evaluate while clk is high; a kit buffer stands in for
  // epidom_clkbuf_4 until that cell is drawn
  sg13g2_buf_8 domino_clock (.A(clk), .X(domino_clk));

  epidom_or4_fb_1 nibble0 (
    .X(nibble_x[0]), .CLK(domino_clk),
    .A0(launch[0]), .A1(launch[1]), .A2(launch[2]), .A3(launch[3])
  );
  epidom_or4_fb_1 nibble1 (
    .X(nibble_x[1]), .CLK(domino_clk),
    .A0(launch[4]), .A1(launch[5]), .A2(launch[6]), .A3(launch[7])
  );
  epidom_or4_fb_1 nibble2 (
    .X(nibble_x[2]), .CLK(domino_clk),
    .A0(launch[8]), .A1(launch[9]), .A2(launch[10]), .A3(launch[11])
  );
  epidom_or4_fb_1 nibble3 (
    .X(nibble_x[3]), .CLK(domino_clk),
    .A0(launch[12]), .A1(launch[13]), .A2(launch[14]), .A3(launch[15])
  );
  epidom_or4_fb_1 nibble4 (
    .X(nibble_x[4]), .CLK(domino_clk),
    .A0(launch[16]), .A1(launch[17]), .A2(launch[18]), .A3(launch[19])
  );
  epidom_or4_fb_1 nibble5 (
    .X(nibble_x[5]), .CLK(domino_clk),
    .A0(launch[20]), .A1(launch[21]), .A2(launch[22]), .A3(launch[23])
  );
  epidom_or4_fb_1 nibble6 (
    .X(nibble_x[6]), .CLK(domino_clk),
    .A0(launch[24]), .A1(launch[25]), .A2(launch[26]), .A3(launch[27])
  );
  epidom_or4_fb_1 nibble7 (
    .X(nibble_x[7]), .CLK(domino_clk),
    .A0(launch[28]), .A1(launch[29]), .A2(launch[30]), .A3(launch[31])
  );

  epidom_or8_fb_1 byte0 (
    .X(byte_x[0]), .CLK(domino_clk),
    .A0(launch[0]), .A1(launch[1]), .A2(launch[2]), .A3(launch[3]),
    .A4(launch[4]), .A5(launch[5]), .A6(launch[6]), .A7(launch[7])
  );
  epidom_or8_fb_1 byte1 (
    .X(byte_x[1]), .CLK(domino_clk),
    .A0(launch[8]), .A1(launch[9]), .A2(launch[10]), .A3(launch[11]),
    .A4(launch[12]), .A5(launch[13]), .A6(launch[14]), .A7(launch[15])
  );
  epidom_or8_ck_1 byte2 (
    .X(byte_x[2]), .CLK(domino_clk),
    .A0(launch[16]), .A1(launch[17]), .A2(launch[18]), .A3(launch[19]),
    .A4(launch[20]), .A5(launch[21]), .A6(launch[22]), .A7(launch[23])
  );
  epidom_or8_hs_1 byte3 (
    .X(byte_x[3]), .CLK(domino_clk),
    .A0(launch[24]), .A1(launch[25]), .A2(launch[26]), .A3(launch[27]),
    .A4(launch[28]), .A5(launch[29]), .A6(launch[30]), .A7(launch[31])
  );

  epidom_or16_fb_1 half0 (
    .X(half_x[0]), .CLK(domino_clk),
    .A0(launch[0]), .A1(launch[1]), .A2(launch[2]), .A3(launch[3]),
    .A4(launch[4]), .A5(launch[5]), .A6(launch[6]), .A7(launch[7]),
    .A8(launch[8]), .A9(launch[9]), .A10(launch[10]), .A11(launch[11]),
    .A12(launch[12]), .A13(launch[13]), .A14(launch[14]), .A15(launch[15])
  );
  epidom_or16_fb_1 half1 (
    .X(half_x[1]), .CLK(domino_clk),
    .A0(launch[16]), .A1(launch[17]), .A2(launch[18]), .A3(launch[19]),
    .A4(launch[20]), .A5(launch[21]), .A6(launch[22]), .A7(launch[23]),
    .A8(launch[24]), .A9(launch[25]), .A10(launch[26]), .A11(launch[27]),
    .A12(launch[28]), .A13(launch[29]), .A14(launch[30]), .A15(launch[31])
  );

  // a bit pair of the low nibble all ones
  epidom_ao22_fb_1 pair_gate (
    .X(pair_x), .CLK(domino_clk),
    .A1(launch[0]), .A2(launch[1]), .B1(launch[2]), .B2(launch[3])
  );

  // second domino stage in the same evaluation
  epidom_or4_fb_1 word_gate (
    .X(word_x), .CLK(domino_clk),
    .A0(byte_x[0]), .A1(byte_x[1]), .A2(byte_x[2]), .A3(byte_x[3])
  );

  // capture on the next falling edge of clk, ahead of the fall of
  // domino_clk that starts the precharge
  always @(negedge clk) begin
    nibble_any <= nibble_x;
    byte_any   <= byte_x;
    half_any   <= half_x;
    word_any   <= word_x;
    pair_any   <= pair_x;
  end

endmodule
