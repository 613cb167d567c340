`timescale 1ns/1ps

module otp128_model #(
  parameter real ACCESS_NS     = 30.0,
  parameter real PRECHARGE_NS  = 8.0,
  parameter real MODE_SETUP_NS = 2.0,
  parameter real MARGIN_OHMS   = 1.0e6,
  parameter real READY_NS      = 50.0,
  parameter real PGM_EXIT_NS   = 40.0,
  parameter int  BLANK_SEED    = 32'h0f1e_2d3c
) (
  input  logic [3:0] a,
  input  logic       re,
  input  logic       mrg,
  input  logic       mpol,
  input  logic       pgm,
  input  logic       pstb,
  input  logic [7:0] d,
  output logic [7:0] q,
  output logic       rdy
);

  localparam logic [1:0] BLANK      = 2'd0;
  localparam logic [1:0] BL_BROKEN  = 2'd1;
  localparam logic [1:0] BLB_BROKEN = 2'd2;

  logic [1:0] side        [0:127];
  real        ohms        [0:127];
  logic       blank_value [0:127];

  realtime rise_time;
  realtime fall_time;
  realtime address_time;
  realtime mode_time;
  logic    reading;
  logic    read_bad;
  int      timing_errors;
  int      ignored_reads;

  realtime ready_time = READY_NS;
  realtime pgm_time   = -1.0e9;
  int      wakes      = 0;
  int      wake       = 0;

  // fuse map
  task automatic blank_all();
    for (int i = 0; i < 128; i++) begin
      side[i] = BLANK;
      ohms[i] = 0.0;
    end
  endtask

  task automatic program_bit(input int address, input int column, input logic value, input real resistance);
    side[address * 8 + column] = value ? BL_BROKEN : BLB_BROKEN;
    ohms[address * 8 + column] = resistance;
  endtask

  task automatic blank_bit(input int address, input int column);
    side[address * 8 + column] = BLANK;
    ohms[address * 8 + column] = 0.0;
  endtask

  function automatic logic [7:0] read_word(input logic [3:0] address, input logic margin, input logic polarity);
    int index;
    logic [7:0] word;
    // Icarus 13 gives $isunknown of a concatenation of arguments as true here, so test the parity
    if ((^{address, margin, polarity}) === 1'bx)
      return 'x;
    for (int column = 0; column < 8; column++) begin
      index = address * 8 + column;
      if (side[index] == BLANK)
        word[column] = margin ? polarity : blank_value[index];
      else if (margin && ohms[index] > MARGIN_OHMS)
        word[column] = polarity;
      else
        word[column] = (side[index] == BL_BROKEN);
    end
    return word;
  endfunction

  task automatic timing_error(input string message);
    timing_errors++;
    read_bad = 1'b1;
    if (timing_errors <= 10)
      $display("otp128_model: %0t: %s", $realtime, message);
  endtask

  // A blank bit has no differential, so a plain read resolves it by the offset that
  // it meets at the sense amplifier. Each bit gets a fixed value from a seeded generator.
  task automatic draw_blank_values(input int unsigned seed);
    for (int i = 0; i < 128; i++) begin
      seed = seed * 1664525 + 1013904223;
      blank_value[i] = seed[31];
    end
  endtask

  // Each wake-up of the not-ready state carries a new number, so that two scheduled
  // close together still give two events.
  task automatic wake_after(input real delay_ns);
    wakes++;
    wake <= #(delay_ns) wakes;
  endtask

  function automatic logic ready_now();
    return $realtime > ready_time - 0.001 && pgm === 1'b0
           && $realtime - pgm_time > PGM_EXIT_NS - 0.001;
  endfunction

  // power cycle of the macro alone, with Q unknown and RDY low for ready_ns
  task automatic power_up(input real ready_ns);
    q          = 'x;
    reading    = 1'b0;
    ready_time = $realtime + ready_ns;
    rdy        = 1'b0;
    wake_after(ready_ns);
  endtask

  always @(pgm) begin
    pgm_time = $realtime;
    rdy      = 1'b0;
    wake_after(PGM_EXIT_NS);
  end

  always @(wake)
    rdy = ready_now();

  initial begin
    blank_all();
    draw_blank_values(BLANK_SEED);
    ignored_reads = 0;
    rdy           = 1'b0;
    wake_after(READY_NS);
    q             = 'x;
    rise_time     = -1.0e9;
    fall_time     = -1.0e9;
    address_time  = -1.0e9;
    mode_time     = -1.0e9;
    reading       = 1'b0;
    read_bad      = 1'b0;
    timing_errors = 0;
  end

  always @(a)
    address_time = $realtime;

  // A change in the same step as RE rising is caught here or at the rising edge,
  // whichever of the two runs second.
  always @(mrg or mpol) begin
    mode_time = $realtime;
    if (re === 1'b1)
      timing_error("MRG or MPOL changed with RE high");
  end

  // read start, ignored while RDY is low
  always @(posedge re) begin
    if (rdy !== 1'b1) begin
      ignored_reads++;
      if (ignored_reads <= 10)
        $display("otp128_model: %0t: read ignored, RDY low", $realtime);
    end else begin
      read_start();
    end
  end

  task automatic read_start();
    rise_time = $realtime;
    reading   = 1'b1;
    read_bad  = 1'b0;
    q         = 'x;
    if ($realtime - fall_time < PRECHARGE_NS)
      timing_error("RE rose before the bitlines were precharged");
    if ($realtime - mode_time < MODE_SETUP_NS)
      timing_error("MRG or MPOL changed too close to RE rising");
    if (pgm !== 1'b0 || pstb !== 1'b0)
      timing_error("read with PGM or PSTB not low");
  endtask

  // Transport delay, so that a short precharge is not swallowed. A delayed edge
  // whose read has already ended or been replaced is ignored.
  logic re_settled = 1'b0;

  always @(re)
    re_settled <= #(ACCESS_NS) re;

  always @(posedge re_settled) begin
    if (reading && $realtime - rise_time > ACCESS_NS - 0.001) begin
      if (address_time > rise_time || mode_time > rise_time)
        read_bad = 1'b1;
      if (!read_bad)
        q = read_word(a, mrg, mpol);
    end
  end

  // read end
  always @(negedge re) begin
    fall_time = $realtime;
    if (reading) begin
      reading = 1'b0;
      if ($realtime - rise_time < ACCESS_NS)
        timing_error("RE fell before the access time");
      if (address_time > rise_time)
        timing_error("A changed while RE was high");
      if (read_bad)
        q = 'x;
    end
  end

endmodule
