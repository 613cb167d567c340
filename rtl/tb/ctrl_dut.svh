logic [127:0] shadow;
logic         valid;
logic         margin_busy, margin_done;
logic         report_valid;
logic [3:0]   report_address;
logic [7:0]   report_bits, report_word, flag_count;
logic         weak_found;
logic [3:0]   otp_a;
logic         otp_re, otp_mrg, otp_mpol, otp_pgm, otp_pstb;
logic [7:0]   otp_d, otp_q;
logic         otp_rdy;

always #(CLOCK_NS / 2) clk = ~clk;

otp_ctrl dut (
  .clk, .rst_n, .shadow, .valid,
  .margin_start, .margin_busy, .margin_done,
  .report_valid, .report_address, .report_bits, .report_word, .flag_count, .weak_found,
  .otp_a, .otp_re, .otp_mrg, .otp_mpol, .otp_pgm, .otp_pstb, .otp_d, .otp_q, .otp_rdy
);
