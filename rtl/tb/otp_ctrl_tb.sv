`timescale 1ns/1ps

module otp_ctrl_tb;

  localparam real CLOCK_NS      = 10.0;
  localparam real ACCESS_NS     = 30.0;
  localparam real PRECHARGE_NS  = 8.0;
  localparam real MODE_SETUP_NS = 2.0;
  localparam real MARGIN_OHMS   = 1.0e6;
  localparam real READY_NS      = 50.0;
  localparam real LATE_READY_NS = 3000.0;
  localparam int  RUN_CYCLES    = 2000;

  // two synchroniser stages, the wait state, then a precharge cycle and four RE cycles a word
  localparam int  LOAD_EDGES    = 2 + 1 + 16 * (1 + 4);
  localparam int  WALK_CYCLES   = 16 * (3 * (4 + 1) + 1);
  localparam int  WALK_READS    = 48;

  logic clk = 1'b0;
  logic rst_n;
  logic margin_start = 1'b0;
  `include "ctrl_dut.svh"

  otp128_model #(
    .ACCESS_NS(ACCESS_NS), .PRECHARGE_NS(PRECHARGE_NS),
    .MODE_SETUP_NS(MODE_SETUP_NS), .MARGIN_OHMS(MARGIN_OHMS), .READY_NS(READY_NS)
  ) macro (
    .a(otp_a), .re(otp_re), .mrg(otp_mrg), .mpol(otp_mpol),
    .pgm(otp_pgm), .pstb(otp_pstb), .d(otp_d), .q(otp_q), .rdy(otp_rdy)
  );

  int failures = 0;
  int case_failures;
  int expected_timing_errors = 0;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (failures <= 40)
      $display("FAIL %0t: %s", $realtime, message);
  endtask

  // expected results of the fuse map
  logic [7:0] expected_flags [0:15];
  logic [7:0] expected_word  [0:15];

  task automatic clear_map();
    macro.blank_all();
    for (int address = 0; address < 16; address++) begin
      expected_flags[address] = 8'hff;
      for (int column = 0; column < 8; column++)
        expected_word[address][column] = macro.blank_value[address * 8 + column];
    end
  endtask

  task automatic put_good(input int address, input int column, input logic value, input real resistance);
    macro.program_bit(address, column, value, resistance);
    expected_flags[address][column] = 1'b0;
    expected_word[address][column]  = value;
  endtask

  task automatic put_weak(input int address, input int column, input logic value, input real resistance);
    macro.program_bit(address, column, value, resistance);
    expected_flags[address][column] = 1'b1;
    expected_word[address][column]  = value;
  endtask

  task automatic put_blank(input int address, input int column);
    macro.blank_bit(address, column);
    expected_flags[address][column] = 1'b1;
    expected_word[address][column]  = macro.blank_value[address * 8 + column];
  endtask

  function automatic logic [127:0] expected_shadow();
    logic [127:0] words;
    for (int address = 0; address < 16; address++)
      words[address * 8 +: 8] = expected_word[address];
    return words;
  endfunction

  // clock edges, reset release and RDY
  int edges = 0;
  int release_edges = 0;
  int ready_edges = 0;
  int valid_edges = 0;
  int valid_rises = 0;
  int load_edges  = 0;
  int walk_flags;
  int walk_addresses;

  always @(posedge clk)
    edges++;

  always @(posedge otp_rdy)
    ready_edges = edges;

  always @(posedge valid) begin
    valid_rises++;
    valid_edges = edges;
  end

  always @(negedge clk)
    if (rst_n === 1'b1 && valid_rises > 0 && valid !== 1'b1)
      fail("valid fell without a reset");

  always @(negedge clk)
    if (rst_n === 1'b1 && (otp_pgm !== 1'b0 || otp_pstb !== 1'b0 || otp_d !== 8'h00))
      fail("PGM, PSTB or D not held low");

  // reads as the macro sees them
  localparam int LOGGED = 64;
  int         read_count;
  logic [3:0] read_address [0:LOGGED-1];
  logic       read_mrg     [0:LOGGED-1];
  logic       read_mpol    [0:LOGGED-1];

  always @(posedge otp_re) begin
    if (read_count < LOGGED) begin
      read_address[read_count] = otp_a;
      read_mrg[read_count]     = otp_mrg;
      read_mpol[read_count]    = otp_mpol;
    end
    read_count++;
  end

  task automatic hold_reset();
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    if (valid !== 1'b0 || shadow !== '0 || weak_found !== 1'b0 || otp_re !== 1'b0 || margin_busy !== 1'b0)
      fail("outputs not cleared by reset");
    repeat (3) @(negedge clk);
  endtask

  task automatic release_reset();
    read_count    = 0;
    valid_rises   = 0;
    release_edges = edges;
    rst_n = 1'b1;
  endtask

  // power cycle of the macro with the controller held in reset
  task automatic power_on(input real ready_ns);
    @(negedge clk);
    rst_n = 1'b0;
    macro.power_up(ready_ns);
    repeat (3) @(negedge clk);
    release_reset();
  endtask

  task automatic pulse_start();
    margin_start = 1'b1;
    @(negedge clk);
    margin_start = 1'b0;
  endtask

  // one load after reset, checked against the fuse map
  task automatic check_load(input string name, input int ignored_start_cycle);
    int cycles;
    int start_edges;
    logic [127:0] loaded;

    cycles = 0;
    while (valid !== 1'b1 && cycles < RUN_CYCLES) begin
      if (cycles == ignored_start_cycle)
        pulse_start();
      else
        @(negedge clk);
      cycles++;
      if (margin_busy !== 1'b0)
        fail($sformatf("%s: margin walk started before valid", name));
    end
    if (valid !== 1'b1) begin
      fail($sformatf("%s: valid not raised within %0d cycles", name, RUN_CYCLES));
      return;
    end

    start_edges = (ready_edges > release_edges) ? ready_edges : release_edges;
    load_edges  = valid_edges - start_edges;
    if (load_edges != LOAD_EDGES)
      fail($sformatf("%s: valid raised %0d edges after reset and RDY, expected %0d",
                     name, load_edges, LOAD_EDGES));

    if (read_count != 16)
      fail($sformatf("%s: %0d reads in the load, expected 16", name, read_count));
    for (int index = 0; index < 16 && index < read_count; index++)
      if (read_address[index] !== 4'(index) || read_mrg[index] !== 1'b0 || read_mpol[index] !== 1'b0)
        fail($sformatf("%s: load read %0d at address %0d with MRG %b MPOL %b",
                       name, index, read_address[index], read_mrg[index], read_mpol[index]));

    if (shadow !== expected_shadow())
      for (int address = 0; address < 16; address++)
        if (shadow[address * 8 +: 8] !== expected_word[address])
          fail($sformatf("%s: word %0d loaded as %b, expected %b",
                         name, address, shadow[address * 8 +: 8], expected_word[address]));

    // nothing more until a walk is asked for
    loaded = shadow;
    repeat (20) @(negedge clk);
    if (read_count != 16 || shadow !== loaded || valid !== 1'b1 || valid_rises != 1)
      fail($sformatf("%s: reads or a change after valid, valid raised %0d times", name, valid_rises));
  endtask

  // one margin walk after the load
  task automatic check_walk(input string name);
    int cycles;
    int total;
    int flagged_addresses;
    int report_count;
    int reports_at [0:15];
    logic [7:0] bits_at [0:15];
    logic [7:0] word_at [0:15];
    logic [127:0] loaded;
    logic weak_before;

    loaded      = shadow;
    weak_before = weak_found;
    read_count  = 0;
    report_count = 0;
    for (int address = 0; address < 16; address++) begin
      reports_at[address] = 0;
      bits_at[address]    = 'x;
      word_at[address]    = 'x;
    end

    pulse_start();
    if (margin_busy !== 1'b1)
      fail($sformatf("%s: margin_busy %b after margin_start", name, margin_busy));

    // weak_found follows the first report by one cycle
    cycles = 0;
    while (cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (weak_found !== (weak_before || report_count > 0))
        fail($sformatf("%s: weak_found %b after %0d reports", name, weak_found, report_count));
      if (report_valid === 1'b1) begin
        report_count++;
        reports_at[report_address]++;
        bits_at[report_address] = report_bits;
        word_at[report_address] = report_word;
      end
      if (shadow !== loaded || valid !== 1'b1)
        fail($sformatf("%s: shadow or valid changed during the walk", name));
      if (margin_done === 1'b1)
        break;
    end
    if (margin_done !== 1'b1)
      fail($sformatf("%s: margin_done not raised within %0d cycles", name, RUN_CYCLES));
    else if (cycles != WALK_CYCLES)
      fail($sformatf("%s: walk took %0d cycles, expected %0d", name, cycles, WALK_CYCLES));

    // walk order
    if (read_count != WALK_READS)
      fail($sformatf("%s: %0d reads in the walk, expected %0d", name, read_count, WALK_READS));
    for (int index = 0; index < WALK_READS && index < read_count; index++) begin
      if (read_address[index] !== 4'(index / 3))
        fail($sformatf("%s: walk read %0d at address %0d", name, index, read_address[index]));
      if (read_mrg[index] !== (index % 3 != 0) || read_mpol[index] !== (index % 3 == 2))
        fail($sformatf("%s: walk read %0d with MRG %b MPOL %b", name, index, read_mrg[index], read_mpol[index]));
    end

    // reports, count and weak_found
    total = 0;
    flagged_addresses = 0;
    for (int address = 0; address < 16; address++) begin
      total += $countones(expected_flags[address]);
      if (expected_flags[address] != 8'h00) begin
        flagged_addresses++;
        if (reports_at[address] != 1)
          fail($sformatf("%s: address %0d reported %0d times, expected once", name, address, reports_at[address]));
        else if (bits_at[address] !== expected_flags[address] || word_at[address] !== expected_word[address])
          fail($sformatf("%s: address %0d reported flags %b word %b, expected %b and %b", name, address,
                         bits_at[address], word_at[address], expected_flags[address], expected_word[address]));
      end else if (reports_at[address] != 0) begin
        fail($sformatf("%s: address %0d reported with no flagged bit", name, address));
      end
    end
    if (report_count != flagged_addresses)
      fail($sformatf("%s: %0d reports, expected %0d", name, report_count, flagged_addresses));
    if (flag_count !== total[7:0])
      fail($sformatf("%s: flag count %0d, expected %0d", name, flag_count, total));

    repeat (20) @(negedge clk);
    if (weak_found !== (total > 0))
      fail($sformatf("%s: weak_found %b with %0d flagged bits", name, weak_found, total));
    if (read_count != WALK_READS || margin_busy !== 1'b0 || shadow !== loaded || valid !== 1'b1)
      fail($sformatf("%s: activity or a changed result after margin_done", name));

    walk_flags     = total;
    walk_addresses = flagged_addresses;
  endtask

  // fuse maps
  task automatic map_mixed();
    int unsigned seed;
    int kind;
    clear_map();
    seed = 32'h1234_5678;
    for (int address = 0; address < 16; address++) begin
      for (int column = 0; column < 8; column++) begin
        seed = seed * 1664525 + 1013904223;
        kind = (seed >> 24) % 10;
        if (address == 3 || address == 8 || address == 12)
          kind = kind % 4;
        case (kind)
          0: put_good(address, column, 1'b1, 100.0e3);
          1: put_good(address, column, 1'b0, 500.0e3);
          2: put_good(address, column, 1'b1, 900.0e3);
          3: put_good(address, column, 1'b0, 990.0e3);
          4: put_weak(address, column, 1'b1, 2.0e6);
          5: put_weak(address, column, 1'b0, 2.0e6);
          6: put_weak(address, column, 1'b1, 1.05e6);
          7: put_weak(address, column, 1'b0, 1.05e6);
          default: put_blank(address, column);
        endcase
      end
    end
    put_blank(0, 0);
    put_weak(15, 7, 1'b0, 1.5e6);
  endtask

  task automatic map_good();
    logic [7:0] word;
    clear_map();
    for (int address = 0; address < 16; address++) begin
      word = 8'h5a ^ (address * 8'h11);
      for (int column = 0; column < 8; column++)
        put_good(address, column, word[column], 100.0e3 + 100.0e3 * column);
    end
  endtask

  task automatic map_all_flagged();
    logic [7:0] word;
    clear_map();
    for (int address = 0; address < 16; address++) begin
      word = 8'hc3 ^ address;
      for (int column = 0; column < 8; column++)
        if ((address + column) % 2 == 0)
          put_blank(address, column);
        else
          put_weak(address, column, word[column], 2.0e6);
    end
  endtask

  task automatic run_case(input string name, input int ignored_start_cycle);
    int errors_before;
    case_failures = 0;
    errors_before = macro.timing_errors + macro.ignored_reads;
    check_load(name, ignored_start_cycle);
    check_walk(name);
    if (macro.timing_errors + macro.ignored_reads != errors_before)
      fail($sformatf("%s: the macro model saw %0d timing errors or ignored reads", name,
                     macro.timing_errors + macro.ignored_reads - errors_before));
    $display("case %s: valid %0d edges after reset and RDY, walk with %0d flagged bits at %0d addresses, weak_found %b, %0d failures",
             name, load_edges, walk_flags, walk_addresses, weak_found, case_failures);
  endtask

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;

    // power-up of the model at time zero, reset released before RDY rises
    map_mixed();
    repeat (3) @(negedge clk);
    release_reset();
    run_case("power_on_mixed", 30);

    // reset while the seventh word is being read, 15 ns into its RE pulse
    map_all_flagged();
    case_failures = 0;
    hold_reset();
    release_reset();
    wait (read_count == 7);
    @(negedge clk);
    @(negedge clk);
    if (valid !== 1'b0)
      fail("reset_mid_load: valid high before the load ended");
    // The model counts the cut read once for RE falling early, and again if it takes
    // the move of A to address 0 before the fall of RE in the same step.
    rst_n = 1'b0;
    #1;
    if (macro.timing_errors == expected_timing_errors)
      fail("reset_mid_load: the cut read was not seen by the macro model");
    expected_timing_errors = macro.timing_errors;
    if (otp_re !== 1'b0 || shadow !== '0)
      fail("reset_mid_load: RE or the shadow register not cleared by reset");
    repeat (3) @(negedge clk);
    release_reset();
    run_case("reset_mid_load", -1);

    // RDY long after reset release, with a walk asked for while waiting
    map_good();
    power_on(LATE_READY_NS);
    repeat (100) @(negedge clk);
    pulse_start();
    if (read_count != 0 || macro.ignored_reads != 0)
      fail("late_ready: the macro was read before RDY");
    run_case("late_ready", 50);

    // a single weak bit in the last word
    map_good();
    put_weak(15, 7, ~expected_word[15][7], 1.05e6);
    hold_reset();
    release_reset();
    run_case("one_weak", -1);

    // a single blank bit in the first word
    map_good();
    put_blank(0, 3);
    hold_reset();
    release_reset();
    run_case("one_blank", -1);

    if (macro.timing_errors != expected_timing_errors) begin
      $display("FAIL: the macro model saw %0d timing errors besides the cut read",
               macro.timing_errors - expected_timing_errors);
      failures += macro.timing_errors - expected_timing_errors;
    end
    if (macro.ignored_reads != 0)
      $display("FAIL: the macro model ignored %0d reads", macro.ignored_reads);
    failures += macro.ignored_reads;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
