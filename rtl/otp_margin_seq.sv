module otp_margin_seq #(
  parameter int READ_CYCLES = 4,
  parameter int PRECHARGE_CYCLES = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       busy,
  output logic       done,

  output logic [3:0] otp_a,
  output logic       otp_re,
  output logic       otp_mrg,
  output logic       otp_mpol,
  output logic       otp_pgm,
  output logic       otp_pstb,
  output logic [7:0] otp_d,
  input  logic [7:0] otp_q,

  output logic       report_valid,
  output logic [3:0] report_address,
  output logic [7:0] report_bits,
  output logic [7:0] report_word,
  output logic [7:0] flag_count
);

  localparam int LONGEST = (READ_CYCLES > PRECHARGE_CYCLES) ? READ_CYCLES : PRECHARGE_CYCLES;
  localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {IDLE, PRECHARGE, STROBE, REPORT} state_t;
  typedef enum logic [1:0] {PLAIN, MARGIN_LOW, MARGIN_HIGH} step_t;

  state_t                 state;
  step_t                  step;
  logic [3:0]             address;
  logic [TIMER_WIDTH-1:0] timer;
  logic [7:0]             plain_word;
  logic [7:0]             low_word;
  logic [7:0]             difference;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + bits[i];
  endfunction

  // the sequencer never programs
  assign otp_pgm  = 1'b0;
  assign otp_pstb = 1'b0;
  assign otp_d    = '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= PLAIN;
      address        <= '0;
      timer          <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      otp_a          <= '0;
      otp_re         <= 1'b0;
      otp_mrg        <= 1'b0;
      otp_mpol       <= 1'b0;
      plain_word     <= '0;
      low_word       <= '0;
      difference     <= '0;
      report_valid   <= 1'b0;
      report_address <= '0;
      report_bits    <= '0;
      report_word    <= '0;
      flag_count     <= '0;
    end else begin
      report_valid <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            busy       <= 1'b1;
            done       <= 1'b0;
            flag_count <= '0;
            address    <= '0;
            step       <= PLAIN;
            otp_mrg    <= 1'b0;
            otp_mpol   <= 1'b0;
            timer      <= '0;
            state      <= PRECHARGE;
          end

        // margin controls were set when RE fell, so they lead RE by the whole precharge
        PRECHARGE:
          if (timer == PRECHARGE_CYCLES - 1) begin
            otp_a  <= address;
            otp_re <= 1'b1;
            timer  <= '0;
            state  <= STROBE;
          end else begin
            timer <= timer + 1'b1;
          end

        // Q is sampled on the edge that drops RE, READ_CYCLES periods after it rose
        STROBE:
          if (timer == READ_CYCLES - 1) begin
            otp_re <= 1'b0;
            timer  <= '0;
            case (step)
              PLAIN: begin
                plain_word <= otp_q;
                otp_mrg    <= 1'b1;
                otp_mpol   <= 1'b0;
                step       <= MARGIN_LOW;
                state      <= PRECHARGE;
              end
              MARGIN_LOW: begin
                low_word <= otp_q;
                otp_mpol <= 1'b1;
                step     <= MARGIN_HIGH;
                state    <= PRECHARGE;
              end
              default: begin
                difference <= low_word ^ otp_q;
                otp_mrg    <= 1'b0;
                otp_mpol   <= 1'b0;
                state      <= REPORT;
              end
            endcase
          end else begin
            timer <= timer + 1'b1;
          end

        REPORT: begin
          if (difference != '0) begin
            report_valid   <= 1'b1;
            report_address <= address;
            report_bits    <= difference;
            report_word    <= plain_word;
            flag_count     <= flag_count + ones(difference);
          end

          if (address == 4'd15) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            address <= address + 1'b1;
            step    <= PLAIN;
            state   <= PRECHARGE;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
