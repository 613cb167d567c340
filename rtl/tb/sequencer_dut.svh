logic       busy, done;
logic [3:0] otp_a;
logic       otp_re, otp_mrg, otp_mpol, otp_pgm, otp_pstb;
logic [7:0] otp_d, otp_q;
logic       report_valid;
logic [3:0] report_address;
logic [7:0] report_bits, report_word, flag_count;

always #(CLOCK_NS / 2) clk = ~clk;

otp_margin_seq dut (
  .clk, .rst_n, .start, .busy, .done,
  .otp_a, .otp_re, .otp_mrg, .otp_mpol, .otp_pgm, .otp_pstb, .otp_d, .otp_q,
  .report_valid, .report_address, .report_bits, .report_word, .flag_count
);
