// epidom_block with A3 of word_gate on byte_x[2] in place of byte_x[3]
module epidom_block (
  input  wire        clk,
  input  wire [31:0] word,
  output reg  [7:0]  nibble_any,
  output reg  [3:0]  byte_any,
  output reg  [1:0]  half_any,
  output reg         word_any
);

  reg  [31:0] launch;
  wire        domino_clk;
  wire [7:0]  nibble_x;
  wire [3:0]  byte_x;
  wire [1:0]  half_x;
  wire        word_x;

  // launch on the falling edge of clk, where the precharge starts, so the
  // inputs settle while the gates precharge
  always @(negedge clk)
    launch <= word;

  // the gates evaluate while clk is high; a kit buffer stands in for
  // epidom_clkbuf_4 until that cell is drawn
  sg13g2_buf_8 domino_clock (.A(clk), .X(domino_clk));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : nibble
      epidom_or4_fb_1 gate (
        .X(nibble_x[i]), .CLK(domino_clk),
        .A0(launch[4*i]), .A1(launch[4*i+1]), .A2(launch[4*i+2]), .A3(launch[4*i+3])
      );
    end

    for (i = 0; i < 4; i = i + 1) begin : bytes
      epidom_or8_fb_1 gate (
        .X(byte_x[i]), .CLK(domino_clk),
        .A0(launch[8*i]),   .A1(launch[8*i+1]), .A2(launch[8*i+2]), .A3(launch[8*i+3]),
        .A4(launch[8*i+4]), .A5(launch[8*i+5]), .A6(launch[8*i+6]), .A7(launch[8*i+7])
      );
    end

    for (i = 0; i < 2; i = i + 1) begin : half
      epidom_or16_fb_1 gate (
        .X(half_x[i]), .CLK(domino_clk),
        .A0(launch[16*i]),    .A1(launch[16*i+1]),  .A2(launch[16*i+2]),  .A3(launch[16*i+3]),
        .A4(launch[16*i+4]),  .A5(launch[16*i+5]),  .A6(launch[16*i+6]),  .A7(launch[16*i+7]),
        .A8(launch[16*i+8]),  .A9(launch[16*i+9]),  .A10(launch[16*i+10]), .A11(launch[16*i+11]),
        .A12(launch[16*i+12]), .A13(launch[16*i+13]), .A14(launch[16*i+14]), .A15(launch[16*i+15])
      );
    end
  endgenerate

  // second domino stage in the same evaluation
  epidom_or4_fb_1 word_gate (
    .X(word_x), .CLK(domino_clk),
    .A0(byte_x[0]), .A1(byte_x[1]), .A2(byte_x[2]), .A3(byte_x[2])
  );

  // capture on the next falling edge of clk, ahead of the fall of
  // domino_clk that starts the precharge
  always @(negedge clk) begin
    nibble_any <= nibble_x;
    byte_any   <= byte_x;
    half_any   <= half_x;
    word_any   <= word_x;
  end

endmodule
