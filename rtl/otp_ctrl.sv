module otp_ctrl #(
  parameter int READ_CYCLES = 4,
  parameter int PRECHARGE_CYCLES = 1
) (
  input  logic         clk,
  input  logic         rst_n,

  output logic [127:0] shadow,
  output logic         valid,

  input  logic         margin_start,
  output logic         margin_busy,
  output logic         margin_done,
  output logic         report_valid,
  output logic [3:0]   report_address,
  output logic [7:0]   report_bits,
  output logic [7:0]   report_word,
  output logic [7:0]   flag_count,
  output logic         weak_found,

  output logic [3:0]   otp_a,
  output logic         otp_re,
  output logic         otp_mrg,
  output logic         otp_mpol,
  output logic         otp_pgm,
  output logic         otp_pstb,
  output logic [7:0]   otp_d,
  input  logic [7:0]   otp_q,
  input  logic         otp_rdy
);

  localparam int LONGEST = (READ_CYCLES > PRECHARGE_CYCLES) ? READ_CYCLES : PRECHARGE_CYCLES;
  localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {WAIT_READY, PRECHARGE, STROBE, LOADED} state_t;

  state_t                 state;
  logic [3:0]             address;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             load_a;
  logic                   load_re;
  logic                   ready_meta;
  logic                   ready;

  logic [3:0]             walk_a;
  logic                   walk_re;

  // RDY synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready      <= 1'b0;
    end else begin
      ready_meta <= otp_rdy;
      ready      <= ready_meta;
    end
  end

  // power-on load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= WAIT_READY;
      address <= '0;
      timer   <= '0;
      load_a  <= '0;
      load_re <= 1'b0;
      shadow  <= '0;
      valid   <= 1'b0;
    end else begin
      case (state)
        WAIT_READY:
          if (ready)
            state <= PRECHARGE;

        PRECHARGE:
          if (timer == PRECHARGE_CYCLES - 1) begin
            load_a  <= address;
            load_re <= 1'b1;
            timer   <= '0;
            state   <= STROBE;
          end else begin
            timer <= timer + 1'b1;
          end

        // Q is sampled on the edge that drops RE, READ_CYCLES periods after it rose
        STROBE:
          if (timer == READ_CYCLES - 1) begin
            load_re                  <= 1'b0;
            timer                    <= '0;
            shadow[address * 8 +: 8] <= otp_q;
            if (address == 4'd15) begin
              valid <= 1'b1;
              state <= LOADED;
            end else begin
              address <= address + 1'b1;
              state   <= PRECHARGE;
            end
          end else begin
            timer <= timer + 1'b1;
          end

        LOADED: ;
      endcase
    end
  end

  // margin walk
  otp_margin_seq #(
    .READ_CYCLES(READ_CYCLES),
    .PRECHARGE_CYCLES(PRECHARGE_CYCLES)
  ) walk (
    .clk,
    .rst_n,
    .start(margin_start && valid),
    .busy(margin_busy),
    .done(margin_done),
    .otp_a(walk_a),
    .otp_re(walk_re),
    .otp_mrg,
    .otp_mpol,
    .otp_pgm,
    .otp_pstb,
    .otp_d,
    .otp_q,
    .report_valid,
    .report_address,
    .report_bits,
    .report_word,
    .flag_count
  );

  // weak or blank bit seen, held until reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      weak_found <= 1'b0;
    else if (report_valid)
      weak_found <= 1'b1;
  end

  // The load and the walk never hold RE high together, so RE is their OR and cannot
  // glitch. A follows the walk only while it is busy, which starts a cycle before its
  // first RE and ends a cycle after its last, so A never moves with RE high. MRG and
  // MPOL come from the walk, which leaves them low between walks, and PGM, PSTB and D
  // from its ties to 0.
  assign otp_re = load_re | walk_re;
  assign otp_a  = margin_busy ? walk_a : load_a;

endmodule
