`timescale 1ns/1ps

module keamatch_bist (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic [3:0]  USER_A,
    input  logic [15:0] USER_D,
    input  logic [15:0] USER_K,
    input  logic        USER_WE,
    input  logic        USER_RE,
    input  logic        USER_SE,
    input  logic [15:0] Q,
    input  logic [15:0] MATCH,
    input  logic [15:0] MATCHB,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [15:0] K,
    output logic        WE,
    output logic        RE,
    output logic        SE,
    output logic        PASS
);

  // PASS is set at the PASS_CYCLE-th CLK rise after reset release, the same
  // rise that captures the result of the last operation.
  localparam int OPERATIONS = 180;
  localparam int PASS_CYCLE = OPERATIONS + 1;
  localparam int BACKGROUND = 66;
  localparam int ADDRESS_PASS = 2 * BACKGROUND;

  localparam logic [1:0] WRITE  = 2'd1;
  localparam logic [1:0] READ   = 2'd2;
  localparam logic [1:0] SEARCH = 2'd3;

  // stored contents
  function automatic logic [15:0] board_word(input logic inverse, input logic [3:0] row);
    return (row[0] ? 16'hAAAA : 16'h5555) ^ {16{inverse}};
  endfunction

  function automatic logic [15:0] address_word(input logic [3:0] row);
    return {row, ~row, row, ~row};
  endfunction

  function automatic logic [15:0] board_misses(input logic inverse, input logic [15:0] key);
    logic [15:0] vector;
    for (int row = 0; row < 16; row++)
      vector[row] = board_word(inverse, row[3:0]) != key;
    return vector;
  endfunction

  function automatic logic [15:0] address_misses(input logic [15:0] key);
    logic [15:0] vector;
    for (int row = 0; row < 16; row++)
      vector[row] = address_word(row[3:0]) != key;
    return vector;
  endfunction

  typedef struct packed {
    logic [1:0]  kind;
    logic [3:0]  address;
    logic [15:0] value;
    logic [15:0] expect_word;
  } operation_t;

  // operation decode
  function automatic operation_t decode(input logic [7:0] index);
    operation_t operation;
    logic       inverse;
    logic [6:0] step;
    logic [3:0] flip;
    logic [3:0] row;

    operation = '0;
    inverse = index >= BACKGROUND;
    step = inverse ? 7'(index - BACKGROUND) : index[6:0];
    flip = 4'(step - 7'd2);
    row = index[3:0] - 4'(ADDRESS_PASS);

    if (index < ADDRESS_PASS) begin
      if (step < 16) begin
        operation.kind = WRITE;
        operation.address = step[3:0];
        operation.value = board_word(inverse, step[3:0]);
      end else if (step < 32) begin
        operation.kind = READ;
        operation.address = step[3:0];
        operation.expect_word = board_word(inverse, step[3:0]);
      end else begin
        // both words, then every single-bit neighbour of 0x5555 and of 0xAAAA
        operation.kind = SEARCH;
        if (step < 34)
          operation.value = step[0] ? 16'hAAAA : 16'h5555;
        else
          operation.value = (step < 50 ? 16'h5555 : 16'hAAAA) ^ (16'd1 << flip);
        operation.expect_word = board_misses(inverse, operation.value);
      end
    end else if (index < ADDRESS_PASS + 16) begin
      operation.kind = WRITE;
      operation.address = row;
      operation.value = address_word(row);
    end else if (index < ADDRESS_PASS + 32) begin
      operation.kind = SEARCH;
      operation.value = address_word(row);
      operation.expect_word = address_misses(operation.value);
    end else if (index < OPERATIONS) begin
      operation.kind = READ;
      operation.address = row;
      operation.expect_word = address_word(row);
    end
    return operation;
  endfunction

  logic [7:0] cycle;
  operation_t next;

  assign next = decode(cycle);

  logic [3:0]  a_reg;
  logic [15:0] d_reg;
  logic [15:0] k_reg;
  logic        we_reg;
  logic        re_reg;
  logic        se_reg;
  logic [15:0] expected;
  logic        error;
  logic        pass_reg;
  logic        failed;

  // results of the evaluate phase that ends at this rise
  assign failed = (re_reg && Q != expected) ||
                  (se_reg && (MATCHB != expected || MATCH != ~MATCHB));

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      cycle <= 8'd0;
      a_reg <= 4'd0;
      d_reg <= 16'd0;
      k_reg <= 16'd0;
      we_reg <= 1'b0;
      re_reg <= 1'b0;
      se_reg <= 1'b0;
      expected <= 16'd0;
      error <= 1'b0;
      pass_reg <= 1'b0;
    end else if (!TEST_EN) begin
      cycle <= 8'd0;
      we_reg <= 1'b0;
      re_reg <= 1'b0;
      se_reg <= 1'b0;
      error <= 1'b0;
      pass_reg <= 1'b0;
    end else begin
      if (cycle < PASS_CYCLE)
        cycle <= cycle + 8'd1;

      error <= error | failed;
      if (cycle == OPERATIONS)
        pass_reg <= !(error | failed);

      we_reg <= next.kind == WRITE;
      re_reg <= next.kind == READ;
      se_reg <= next.kind == SEARCH;
      expected <= next.expect_word;
      if (next.kind == WRITE || next.kind == READ)
        a_reg <= next.address;
      if (next.kind == WRITE)
        d_reg <= next.value;
      if (next.kind == SEARCH)
        k_reg <= next.value;
    end
  end

  // one mux level between the flip-flops and the core
  assign A = TEST_EN ? a_reg : USER_A;
  assign D = TEST_EN ? d_reg : USER_D;
  assign K = TEST_EN ? k_reg : USER_K;
  assign WE = TEST_EN ? we_reg : USER_WE;
  assign RE = TEST_EN ? re_reg : USER_RE;
  assign SE = TEST_EN ? se_reg : USER_SE;
  assign PASS = pass_reg;

endmodule
