`timescale 1ns/1ps

module otp_margin_seq_reset_tb;

  localparam real CLOCK_NS = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  `include "sequencer_dut.svh"

  // the macro's Q is unknown until its first read
  otp128_model macro (
    .a(otp_a), .re(otp_re), .mrg(otp_mrg), .mpol(otp_mpol),
    .pgm(otp_pgm), .pstb(otp_pstb), .d(otp_d), .q(otp_q)
  );

  localparam int OUTPUT_BITS = 48;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  assign outputs = {busy, done, otp_a, otp_re, otp_mrg, otp_mpol, otp_pgm, otp_pstb, otp_d,
                    report_valid, report_address, report_bits, report_word, flag_count};

  task automatic check(input string when);
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!ever_unknown[index])
          $display("unknown output bit %0d %s", index, when);
        ever_unknown[index] = 1'b1;
      end
  endtask

  initial begin
    rst_n = 1'bx;
    start = 1'bx;

    // asynchronous reset, before the first clock edge
    #1 rst_n = 1'b0;
    #1 check("after reset fell");

    start = 1'b0;
    repeat (3) begin
      @(negedge clk);
      check("during reset");
    end

    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check("after reset");
    end

    if (checks != 14) begin
      $display("reset test stopped after %0d of 14 checks", checks);
      $fatal(1);
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
