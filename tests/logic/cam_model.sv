`timescale 1ns/1ps

module cam_model (
    input  logic        CLK,
    input  logic        WE,
    input  logic        RE,
    input  logic        SE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [15:0] K,
    output logic [15:0] Q,
    output logic [15:0] MATCH,
    output logic [15:0] MATCHB
);

  localparam int NONE = 0;
  localparam int STUCK_BIT = 1;
  localparam int OPEN_MS = 2;
  localparam int OPEN_PASS_SLB = 3;
  localparam int OPEN_PASS_SL = 4;
  localparam int DECODER_A1 = 5;
  localparam int DOUBLE_RAIL = 6;

  // latch opening and result delays after CLK fall
  localparam real OPEN_NS = 0.2;
  localparam real RESULT_NS = 1.3;

  int fault = NONE;
  int fault_row = 0;
  int fault_bit = 0;
  logic [15:0] memory [16];

  initial begin
    for (int row = 0; row < 16; row++)
      memory[row] = 16'h0000;
    Q = '0;
    MATCH = '0;
    MATCHB = '0;
  end

  function automatic logic [3:0] decoded(input logic [3:0] address);
    return fault == DECODER_A1 ? {address[3:2], 1'b0, address[0]} : address;
  endfunction

  // A mismatching bit conducts from ML to SML only through its match device and the pass
  // device that the key selects: SLB passes Q to G when the key bit is 0, SL passes QB when it is 1.
  function automatic logic [15:0] differs(input int row, input logic [15:0] key);
    logic [15:0] bits;
    bits = memory[row] ^ key;
    if (row == fault_row) begin
      if (fault == OPEN_MS)
        bits[fault_bit] = 1'b0;
      if (fault == OPEN_PASS_SLB && !key[fault_bit])
        bits[fault_bit] = 1'b0;
      if (fault == OPEN_PASS_SL && key[fault_bit])
        bits[fault_bit] = 1'b0;
    end
    return bits;
  endfunction

  // outputs move only while CLK is low, through latches that open at the fall
  always @(negedge CLK) begin
    logic [3:0] row;
    logic [15:0] miss;

    row = decoded(A);
    #(OPEN_NS);
    Q = '0;
    MATCH = '0;
    MATCHB = '0;
    #(RESULT_NS);
    if (CLK === 1'b0) begin
      if (WE) begin
        memory[row] = D;
        if (fault == STUCK_BIT)
          memory[5][3] = 1'b0;
      end
      if (RE)
        Q = memory[row];
      if (SE) begin
        for (int index = 0; index < 16; index++)
          miss[index] = |differs(index, K);
        MATCHB = miss;
        MATCH = ~miss;
        if (fault == DOUBLE_RAIL && miss[6])
          MATCH[6] = 1'b1;
      end
    end
  end

endmodule
