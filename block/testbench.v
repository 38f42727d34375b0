`timescale 1ns/1ps

`ifndef DESIGN
`define DESIGN epidom_block
`endif

module testbench;

  parameter real PERIOD = 2.0;
  parameter real INPUT_DELAY = 0.4;
  parameter real OUTPUT_DELAY = 0.4;
  parameter integer CYCLES = 400;
  parameter integer SEED = 1;
  parameter integer REPORTED = 5;

  // zeros, ones, 32 single bits set and 32 single bits clear come first
  localparam integer DIRECTED = 66;

  reg         clk = 1'b1;
  reg  [31:0] word = 32'b0;
  wire [7:0]  nibble_any;
  wire [3:0]  byte_any;
  wire [1:0]  half_any;
  wire        word_any;
  wire        pair_any;

  `DESIGN dut (
    .clk(clk), .word(word),
    .nibble_any(nibble_any), .byte_any(byte_any), .half_any(half_any), .word_any(word_any),
    .pair_any(pair_any)
  );

  // Icarus applies the IOPATH and INTERCONNECT delays but no timing check, so
  // a setup or hold violation shows here only where an epidom model turns X
`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);
`endif

  // clock as in block.sdc, rising at 0 and falling at half period
  always #(PERIOD / 2) clk = ~clk;

  // reference model, packed as {nibble_any, byte_any, half_any, word_any, pair_any}
  function [15:0] any_bits;
    input [31:0] value;
    integer i;
    begin
      for (i = 0; i < 8; i = i + 1)
        any_bits[8 + i] = |value[4*i +: 4];
      for (i = 0; i < 4; i = i + 1)
        any_bits[4 + i] = |value[8*i +: 8];
      for (i = 0; i < 2; i = i + 1)
        any_bits[2 + i] = |value[16*i +: 16];
      any_bits[1] = |value;
      any_bits[0] = (value[0] & value[1]) | (value[2] & value[3]);
    end
  endfunction

  reg [31:0] reference_launch = 32'b0;
  reg [15:0] expected = 16'b0;
  wire [15:0] seen = {nibble_any, byte_any, half_any, word_any, pair_any};

  always @(negedge clk) begin
    reference_launch <= word;
    expected         <= any_bits(reference_launch);
  end

  // stimulus
  integer seed = SEED;
  integer index;
  reg [31:0] driven [0:CYCLES - 1];

  function [31:0] directed_word;
    input integer number;
    begin
      if (number == 0)
        directed_word = 32'b0;
      else if (number == 1)
        directed_word = ~32'b0;
      else if (number < 34)
        directed_word = 32'b1 << (number - 2);
      else
        directed_word = ~(32'b1 << (number - 34));
    end
  endfunction

  initial begin
    if (CYCLES < DIRECTED) begin
      $display("testbench: CYCLES is %0d, fewer than the %0d directed words", CYCLES, DIRECTED);
      $finish;
    end
    for (index = 0; index < CYCLES; index = index + 1) begin
      @(negedge clk);
      #(INPUT_DELAY);
      word = index < DIRECTED ? directed_word(index) : $random(seed);
      driven[index] = word;
    end
    @(negedge clk);
    #(INPUT_DELAY) word = 32'b0;
  end

  // checker
  integer cycle;
  integer bit_number;
  integer wrong;
  integer mismatches = 0;
  integer shown = 0;
  reg [1023:0] vcd_file;
  reg dumping = 1'b0;

  // word n is launched on the falling edge after it is driven and its result
  // is captured on the next one, so the outputs for word n are strobed
  // OUTPUT_DELAY ahead of falling edge n + 3, and the VCD runs from falling
  // edge 2 to falling edge CYCLES + 2
  initial begin
    repeat (3) @(negedge clk);
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      dumping = 1'b1;
    end

    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      #(PERIOD - OUTPUT_DELAY);
      wrong = 0;
      for (bit_number = 0; bit_number < 16; bit_number = bit_number + 1)
        if (seen[bit_number] !== expected[bit_number] || ^seen[bit_number] === 1'bx
            || ^expected[bit_number] === 1'bx)
          wrong = wrong + 1;
      if (wrong > 0) begin
        mismatches = mismatches + wrong;
        if (shown < REPORTED) begin
          $display("MISMATCH at %0.3f ns, word %0d %h: expected %b_%b_%b_%b_%b, seen %b_%b_%b_%b_%b",
                   $realtime, cycle, driven[cycle],
                   expected[15:8], expected[7:4], expected[3:2], expected[1], expected[0],
                   seen[15:8], seen[7:4], seen[3:2], seen[1], seen[0]);
          shown = shown + 1;
        end
      end
      @(negedge clk);
    end

    if (dumping) begin
      $dumpall;
      $dumpflush;
    end
    if (mismatches == 0)
      $display("RESULT PASS %0d cycles", CYCLES);
    else
      $display("RESULT FAIL %0d mismatches", mismatches);
    $finish;
  end

endmodule
