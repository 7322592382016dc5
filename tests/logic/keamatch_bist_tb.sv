`timescale 1ns/1ps

module keamatch_bist_tb;

  localparam real PERIOD_NS = 5.0;
  localparam real TREE_NS = 0.3;
  localparam int PASS_CYCLE = 181;
  localparam int WRITES = 48;
  localparam int READS = 48;
  localparam int SEARCHES = 84;
  localparam int FAULT_ROW = 9;

  logic        clk = 1'b1;
  logic        sequencer_clk;
  logic        rst_n = 1'b0;
  logic        test_en = 1'b0;
  logic [3:0]  user_a = '0;
  logic [15:0] user_d = '0;
  logic [15:0] user_k = '0;
  logic        user_we = 1'b0;
  logic        user_re = 1'b0;
  logic        user_se = 1'b0;
  logic [3:0]  a;
  logic [15:0] d;
  logic [15:0] k;
  logic        we;
  logic        re;
  logic        se;
  logic        pass;
  logic [15:0] q;
  logic [15:0] match;
  logic [15:0] matchb;

  int passed = 0;
  int failed = 0;
  int misses = 0;

  always #(PERIOD_NS / 2) clk = ~clk;
  assign #(TREE_NS) sequencer_clk = clk;

  keamatch_bist dut (
      .CLK(sequencer_clk), .RST_N(rst_n), .TEST_EN(test_en),
      .USER_A(user_a), .USER_D(user_d), .USER_K(user_k),
      .USER_WE(user_we), .USER_RE(user_re), .USER_SE(user_se),
      .Q(q), .MATCH(match), .MATCHB(matchb),
      .A(a), .D(d), .K(k), .WE(we), .RE(re), .SE(se), .PASS(pass));

  cam_model core (
      .CLK(clk), .WE(we), .RE(re), .SE(se), .A(a), .D(d), .K(k),
      .Q(q), .MATCH(match), .MATCHB(matchb));

  // operations seen by the core
  int writes;
  int reads;
  int searches;

  always @(negedge clk) begin
    writes += we;
    reads += re;
    searches += se;
  end

  task automatic report(input string name, input bit good, input string reason);
    if (good) begin
      passed++;
      $display("ok   %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

  task automatic reset_sequencer();
    test_en = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge sequencer_clk);
    @(negedge clk);
    rst_n = 1'b1;
    writes = 0;
    reads = 0;
    searches = 0;
  endtask

  // the tester strobes PASS during the cycles before and after rise PASS_CYCLE
  task automatic run_pattern(input string name, input int fault, input int row = 0, input int bit_index = 0);
    logic early;
    logic late;
    logic early_rise;
    logic stays;

    core.fault = fault;
    core.fault_row = row;
    core.fault_bit = bit_index;
    reset_sequencer();

    early_rise = 1'b0;
    repeat (PASS_CYCLE - 1) begin
      @(posedge sequencer_clk);
      #1 early_rise |= pass !== 1'b0;
    end
    early = pass;
    @(posedge sequencer_clk);
    #1 late = pass;
    stays = 1'b1;
    repeat (6) begin
      @(posedge sequencer_clk);
      #1 stays &= pass === late;
    end

    if (fault == core.NONE) begin
      report(name, !early_rise && early === 1'b0 && late === 1'b1 && stays
                   && writes == WRITES && reads == READS && searches == SEARCHES,
             $sformatf("PASS before %b at %b, stays %b, early %b, %0d writes %0d reads %0d searches",
                       early, late, stays, early_rise, writes, reads, searches));
    end else if (!early_rise && early === 1'b0 && late === 1'b1) begin
      // an injection that the pattern lets through stays in the list and fails the run
      misses++;
      report(name, 1'b0, "MISS, the pattern passes with this fault");
    end else begin
      report(name, !early_rise && early === 1'b0 && late === 1'b0 && stays,
             $sformatf("PASS before %b at %b, stays %b", early, late, stays));
    end
  endtask

  // user mode: drive the core inputs from USER_* at each rise
  task automatic user_operation(input logic w, input logic r, input logic s,
                                input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    user_we = w;
    user_re = r;
    user_se = s;
    user_a = address;
    user_d = data;
    user_k = data;
  endtask

  task automatic run_user(input string name);
    logic [15:0] read_word;
    logic [15:0] miss;
    logic [15:0] hit;
    logic        low;

    core.fault = core.NONE;
    rst_n = 1'b1;
    test_en = 1'b0;
    low = 1'b1;

    user_operation(1, 0, 0, 4'd3, 16'h1234);
    user_operation(1, 0, 0, 4'd9, 16'hBEEF);
    user_operation(0, 1, 0, 4'd3, 16'h0000);
    user_operation(0, 0, 1, 4'd0, 16'hBEEF);
    read_word = q;
    user_operation(0, 0, 0, 4'd0, 16'h0000);
    miss = matchb;
    hit = match;
    repeat (4) begin
      @(posedge clk);
      low &= pass === 1'b0;
    end

    report(name, read_word === 16'h1234 && miss === 16'hFDFF && hit === 16'h0200 && low,
           $sformatf("read %h, MATCHB %h, MATCH %h, PASS low %b", read_word, miss, hit, low));
  endtask

  initial begin
    run_user("user mode");
    run_pattern("good core", core.NONE);
    run_pattern("stuck bit", core.STUCK_BIT);
    run_pattern("open MS in row 2 bit 0", core.OPEN_MS, 2, 0);
    run_pattern("open MS in row 11 bit 15", core.OPEN_MS, 11, 15);
    run_pattern("decoder ignores A[1]", core.DECODER_A1);
    run_pattern("both rails raised", core.DOUBLE_RAIL);

    // every compare device of one row, one open device at a time
    for (int b = 0; b < 16; b++)
      run_pattern($sformatf("open MS in row %0d bit %0d", FAULT_ROW, b), core.OPEN_MS, FAULT_ROW, b);
    for (int b = 0; b < 16; b++)
      run_pattern($sformatf("open SLB pass device in row %0d bit %0d", FAULT_ROW, b), core.OPEN_PASS_SLB, FAULT_ROW, b);
    for (int b = 0; b < 16; b++)
      run_pattern($sformatf("open SL pass device in row %0d bit %0d", FAULT_ROW, b), core.OPEN_PASS_SL, FAULT_ROW, b);

    run_pattern("good core again", core.NONE);

    if (misses != 0)
      $display("%0d injected faults missed by the pattern", misses);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

endmodule
