`timescale 1ns/1ps

module otp_ctrl_reset_tb;

  localparam real CLOCK_NS = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic margin_start;
  `include "ctrl_dut.svh"

  // the macro's Q is unknown until its first read, and RDY low for its power-up time
  otp128_model macro (
    .a(otp_a), .re(otp_re), .mrg(otp_mrg), .mpol(otp_mpol),
    .pgm(otp_pgm), .pstb(otp_pstb), .d(otp_d), .q(otp_q), .rdy(otp_rdy)
  );

  localparam int OUTPUT_BITS = 178;
  localparam int AFTER_RESET = 100;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  assign outputs = {shadow, valid, margin_busy, margin_done,
                    report_valid, report_address, report_bits, report_word, flag_count, weak_found,
                    otp_a, otp_re, otp_mrg, otp_mpol, otp_pgm, otp_pstb, otp_d};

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
    rst_n        = 1'bx;
    margin_start = 1'bx;

    // asynchronous reset, before the first clock edge
    #1 rst_n = 1'b0;
    #1 check("after reset fell");

    margin_start = 1'b0;
    repeat (3) begin
      @(negedge clk);
      check("during reset");
    end

    // through the whole load of the blank array and past valid
    rst_n = 1'b1;
    repeat (AFTER_RESET) begin
      @(negedge clk);
      check("after reset");
    end

    if (checks != AFTER_RESET + 4) begin
      $display("reset test stopped after %0d of %0d checks", checks, AFTER_RESET + 4);
      $fatal(1);
    end
    if (valid !== 1'b1) begin
      $display("reset test ended before valid");
      $fatal(1);
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
