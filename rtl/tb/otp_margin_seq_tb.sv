`timescale 1ns/1ps

module otp_margin_seq_tb;

  localparam real CLOCK_NS      = 10.0;
  localparam real ACCESS_NS     = 30.0;
  localparam real PRECHARGE_NS  = 8.0;
  localparam real MODE_SETUP_NS = 2.0;
  localparam real MARGIN_OHMS   = 1.0e6;
  localparam int  READS         = 48;
  localparam int  RUN_CYCLES    = 2000;

  // three reads and a report cycle at each address
  localparam int  WALK_CYCLES   = 16 * (3 * (4 + 1) + 1);

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  `include "sequencer_dut.svh"

  otp128_model #(
    .ACCESS_NS(ACCESS_NS), .PRECHARGE_NS(PRECHARGE_NS),
    .MODE_SETUP_NS(MODE_SETUP_NS), .MARGIN_OHMS(MARGIN_OHMS)
  ) macro (
    .a(otp_a), .re(otp_re), .mrg(otp_mrg), .mpol(otp_mpol),
    .pgm(otp_pgm), .pstb(otp_pstb), .d(otp_d), .q(otp_q)
  );

  int failures = 0;
  int case_failures;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (failures <= 40)
      $display("FAIL %0t: %s", $realtime, message);
  endtask

  // expected results of the fuse map
  logic [7:0] expected_flags [0:15];
  logic [7:0] expected_word  [0:15];
  logic [7:0] known_bits     [0:15];

  task automatic clear_map();
    macro.blank_all();
    for (int address = 0; address < 16; address++) begin
      expected_flags[address] = 8'hff;
      expected_word[address]  = 8'h00;
      known_bits[address]     = 8'h00;
    end
  endtask

  task automatic put_good(input int address, input int column, input logic value, input real resistance);
    macro.program_bit(address, column, value, resistance);
    expected_flags[address][column] = 1'b0;
    expected_word[address][column]  = value;
    known_bits[address][column]     = 1'b1;
  endtask

  task automatic put_weak(input int address, input int column, input logic value, input real resistance);
    macro.program_bit(address, column, value, resistance);
    expected_flags[address][column] = 1'b1;
    expected_word[address][column]  = value;
    known_bits[address][column]     = 1'b1;
  endtask

  task automatic put_blank(input int address, input int column);
    macro.blank_bit(address, column);
    expected_flags[address][column] = 1'b1;
    known_bits[address][column]     = 1'b0;
  endtask

  // reports
  int         report_count;
  int         reports_at [0:15];
  logic [7:0] bits_at    [0:15];
  logic [7:0] word_at    [0:15];

  always @(negedge clk) begin
    if (rst_n === 1'b1 && report_valid === 1'b1) begin
      report_count++;
      if ($isunknown(report_address)) begin
        fail("report with an unknown address");
      end else begin
        reports_at[report_address]++;
        bits_at[report_address] = report_bits;
        word_at[report_address] = report_word;
      end
    end
  end

  // reads as the macro sees them
  int         read_count;
  logic [3:0] read_address [0:READS-1];
  logic       read_mrg     [0:READS-1];
  logic       read_mpol    [0:READS-1];
  // the macro model checks the read timing and counts its own errors
  always @(posedge otp_re) begin
    if (read_count < READS) begin
      read_address[read_count] = otp_a;
      read_mrg[read_count]     = otp_mrg;
      read_mpol[read_count]    = otp_mpol;
    end
    read_count++;
  end

  always @(negedge clk)
    if (rst_n === 1'b1 && (otp_pgm !== 1'b0 || otp_pstb !== 1'b0 || otp_d !== 8'h00))
      fail("PGM, PSTB or D not held low");

  task automatic clear_log();
    report_count = 0;
    read_count   = 0;
    for (int address = 0; address < 16; address++) begin
      reports_at[address] = 0;
      bits_at[address]    = 'x;
      word_at[address]    = 'x;
    end
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if (busy !== 1'b0 || done !== 1'b0 || report_valid !== 1'b0 || flag_count !== 8'd0 || otp_re !== 1'b0)
      fail("outputs not cleared by reset");
  endtask

  task automatic pulse_start();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // one walk of the array, checked against the fuse map
  task automatic run_case(input string name, input bit restart_while_busy);
    int cycles;
    int total;
    int flagged_addresses;
    logic [7:0] mask;

    case_failures = 0;
    clear_log();
    @(negedge clk);
    pulse_start();
    if (busy !== 1'b1 || done !== 1'b0)
      fail($sformatf("%s: busy %b done %b after start", name, busy, done));

    cycles = 0;
    while (done !== 1'b1 && cycles < RUN_CYCLES) begin
      if (restart_while_busy && cycles == 100)
        pulse_start();
      else
        @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1)
      fail($sformatf("%s: done not raised within %0d cycles", name, RUN_CYCLES));
    else if (cycles != WALK_CYCLES)
      fail($sformatf("%s: walk took %0d cycles, expected %0d", name, cycles, WALK_CYCLES));
    if (busy !== 1'b0)
      fail($sformatf("%s: busy still high with done", name));

    // walk order
    if (read_count != READS)
      fail($sformatf("%s: %0d reads, expected %0d", name, read_count, READS));
    for (int index = 0; index < READS && index < read_count; index++) begin
      if (read_address[index] !== 4'(index / 3))
        fail($sformatf("%s: read %0d at address %0d, expected %0d", name, index, read_address[index], index / 3));
      case (index % 3)
        0: if (read_mrg[index] !== 1'b0)
             fail($sformatf("%s: read %0d is not a plain read", name, index));
        1: if (read_mrg[index] !== 1'b1 || read_mpol[index] !== 1'b0)
             fail($sformatf("%s: read %0d is not a margin read with MPOL=0", name, index));
        2: if (read_mrg[index] !== 1'b1 || read_mpol[index] !== 1'b1)
             fail($sformatf("%s: read %0d is not a margin read with MPOL=1", name, index));
      endcase
    end

    // reports and count
    total = 0;
    flagged_addresses = 0;
    for (int address = 0; address < 16; address++) begin
      for (int column = 0; column < 8; column++)
        total += expected_flags[address][column];
      if (expected_flags[address] != 8'h00) begin
        flagged_addresses++;
        mask = known_bits[address];
        if (reports_at[address] != 1)
          fail($sformatf("%s: address %0d reported %0d times, expected once", name, address, reports_at[address]));
        else if (bits_at[address] !== expected_flags[address])
          fail($sformatf("%s: address %0d flags %b, expected %b", name, address, bits_at[address], expected_flags[address]));
        else if ((word_at[address] & mask) !== (expected_word[address] & mask))
          fail($sformatf("%s: address %0d plain word %b, expected %b on mask %b",
                         name, address, word_at[address], expected_word[address], mask));
      end else if (reports_at[address] != 0) begin
        fail($sformatf("%s: address %0d reported with no weak or blank bit", name, address));
      end
    end
    if (report_count != flagged_addresses)
      fail($sformatf("%s: %0d reports, expected %0d", name, report_count, flagged_addresses));
    if (flag_count !== total[7:0])
      fail($sformatf("%s: flag count %0d, expected %0d", name, flag_count, total));

    // nothing more after done
    repeat (20) @(negedge clk);
    if (read_count != READS || done !== 1'b1 || busy !== 1'b0 || flag_count !== total[7:0])
      fail($sformatf("%s: activity or a changed result after done", name));

    $display("case %s: %0d flagged bits at %0d addresses, %0d reads in %0d cycles, %0d failures",
             name, total, flagged_addresses, read_count, cycles, case_failures);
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

  // kinds of bit in the mixed map
  int good_bits, weak_one_bits, weak_zero_bits, blank_bits;

  task automatic count_kinds();
    good_bits = 0;
    weak_one_bits = 0;
    weak_zero_bits = 0;
    blank_bits = 0;
    for (int index = 0; index < 128; index++) begin
      if (macro.side[index] == 2'd0)
        blank_bits++;
      else if (macro.ohms[index] <= MARGIN_OHMS)
        good_bits++;
      else if (macro.side[index] == 2'd1)
        weak_one_bits++;
      else
        weak_zero_bits++;
    end
    $display("mixed map: %0d good, %0d weak BL-side, %0d weak BLB-side, %0d blank bits",
             good_bits, weak_one_bits, weak_zero_bits, blank_bits);
    if (good_bits == 0 || weak_one_bits == 0 || weak_zero_bits == 0 || blank_bits == 0)
      fail("the mixed map lacks a kind of bit");
  endtask

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;

    map_mixed();
    count_kinds();
    apply_reset();
    run_case("mixed", 1'b1);

    map_all_flagged();
    run_case("all_flagged", 1'b0);

    // a second walk without reset must clear the count
    map_good();
    run_case("none_flagged", 1'b0);

    map_mixed();
    apply_reset();
    run_case("mixed_after_reset", 1'b0);

    if (macro.timing_errors != 0)
      $display("FAIL: the macro model saw %0d timing errors", macro.timing_errors);
    failures += macro.timing_errors;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
