// the any-bit detector of epidom_block from static kit logic, for comparison
module kit_block (
  input  wire        clk,
  input  wire [31:0] word,
  output reg  [7:0]  nibble_any,
  output reg  [3:0]  byte_any,
  output reg  [1:0]  half_any,
  output reg         word_any,
  output reg         pair_any
);

  reg [31:0] launch;

  always @(negedge clk)
    launch <= word;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : nibble
      always @(negedge clk)
        nibble_any[i] <= |launch[4*i +: 4];
    end

    for (i = 0; i < 4; i = i + 1) begin : bytes
      always @(negedge clk)
        byte_any[i] <= |launch[8*i +: 8];
    end

    for (i = 0; i < 2; i = i + 1) begin : half
      always @(negedge clk)
        half_any[i] <= |launch[16*i +: 16];
    end
  endgenerate

  always @(negedge clk)
    word_any <= |launch;

  always @(negedge clk)
    pair_any <= (launch[0] & launch[1]) | (launch[2] & launch[3]);

endmodule
