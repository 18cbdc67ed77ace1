// Register block of the transmitter on the word clock, with calibration control and status.
module regs #(
  parameter bit AUTO_CAL   = 1'b1,  // reset value of zq_ctrl.auto
  parameter bit STACK_HOLD = 1'b1   // stack_en low through reset and HOLD_CYCLES after it
) (
  input  logic            clk,
  input  logic            rst_n,

  input  logic [3:0]      reg_addr,
  input  logic [7:0]      reg_wdata,
  input  logic            reg_we,
  output logic [7:0]      reg_rdata,

  output logic            nrz_en,
  output logic            pam_en,
  output logic            nrz_user,
  output logic            pam_user,
  output logic            nrz_prbs31,
  output logic            pam_prbs31,
  output logic            stack_en,
  output logic [2:0]      load_code,
  output logic [2:0]      mid_code,
  output logic [5:0][3:0] codes,       // leg type k in codes[k], in zq_sel order

  output logic            cal_start,
  input  logic            cal_busy,
  input  logic            cal_done,
  input  logic            cal_ref_low,
  input  logic            cal_ref_high,
  input  logic            cal_timeout,
  input  logic [5:0]      cal_end,
  input  logic            cal_write,
  input  logic [5:0][3:0] cal_codes
);
  localparam logic [3:0] ADDR_MODE      = 4'd0;
  localparam logic [3:0] ADDR_LOAD      = 4'd1;
  localparam logic [3:0] ADDR_MIDPOINT  = 4'd2;
  localparam logic [3:0] ADDR_CODE      = 4'd3;   // first of six
  localparam logic [3:0] ADDR_ZQ_CTRL   = 4'd9;
  localparam logic [3:0] ADDR_ZQ_STATUS = 4'd10;
  localparam logic [3:0] ADDR_ZQ_END    = 4'd11;

  localparam logic [5:0] MODE_RESET = 6'h03;
  localparam logic [2:0] LOAD_RESET = 3'd5;
  localparam logic [2:0] MID_RESET  = 3'd4;
  localparam logic [3:0] CODE_RESET = 4'd8;

  // The serialiser latches have no reset, so the stack waits until the gearboxes' reset symbols have reached the
  // final stage. The first symbol reaches the far end 41 to 44 UI after rst_n rises (at most 2.75 word clocks),
  // so 8 word clocks from the word domain's release leave about three times that.
  localparam int HOLD_CYCLES = STACK_HOLD ? 8 : 0;
  localparam int HOLD_WIDTH  = $clog2(HOLD_CYCLES + 2);

  logic [5:0] mode;
  logic [5:0] mode_next;
  logic [HOLD_WIDTH-1:0] hold_left;   // word clocks before stack_en may rise
  logic       auto_cal;
  logic       after_reset;   // high on the first clock after reset release
  logic       unused_wdata;
  logic       busy;          // a start that the sequencer has not yet taken counts as busy

  assign unused_wdata = ^reg_wdata[7:6];
  assign busy = cal_busy || cal_start;

  assign {pam_prbs31, nrz_prbs31, pam_user, nrz_user, pam_en, nrz_en} = mode;
  assign mode_next = reg_we && reg_addr == ADDR_MODE ? reg_wdata[5:0] : mode;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= MODE_RESET;
      stack_en    <= !STACK_HOLD;
      hold_left   <= HOLD_WIDTH'(HOLD_CYCLES);
      load_code   <= LOAD_RESET;
      mid_code    <= MID_RESET;
      codes       <= {6{CODE_RESET}};
      auto_cal    <= AUTO_CAL;
      after_reset <= 1'b1;
      cal_start   <= 1'b0;
    end else begin
      after_reset <= 1'b0;
      cal_start   <= 1'b0;
      mode        <= mode_next;

      // STACK ENABLE
      if (hold_left != '0)
        hold_left <= hold_left - 1'b1;
      stack_en <= hold_left == '0 && (mode_next[0] || mode_next[1]);

      if (reg_we) begin
        case (reg_addr)
          ADDR_LOAD:     load_code <= reg_wdata[2:0];
          ADDR_MIDPOINT: mid_code  <= reg_wdata[2:0];
          ADDR_ZQ_CTRL: begin
            auto_cal  <= reg_wdata[1];
            cal_start <= reg_wdata[0] && !busy;
          end
          default: ;
        endcase

        // Software writes to the codes are dropped while calibration owns them.
        for (int k = 0; k < 6; k++)
          if (reg_addr == ADDR_CODE + 4'(k) && !busy)
            codes[k] <= reg_wdata[3:0];
      end

      if (after_reset && auto_cal)
        cal_start <= 1'b1;

      if (cal_write)
        codes <= cal_codes;
    end
  end

  // READS
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_MODE:      reg_rdata = {2'b00, mode};
      ADDR_LOAD:      reg_rdata = {5'b0, load_code};
      ADDR_MIDPOINT:  reg_rdata = {5'b0, mid_code};
      ADDR_ZQ_CTRL:   reg_rdata = {6'b0, auto_cal, cal_start};
      ADDR_ZQ_STATUS: reg_rdata = {3'b0, cal_timeout, cal_ref_high, cal_ref_low, busy, cal_done};
      ADDR_ZQ_END:    reg_rdata = {2'b00, cal_end};
      default:
        for (int k = 0; k < 6; k++)
          if (reg_addr == ADDR_CODE + 4'(k))
            reg_rdata = {4'b0, codes[k]};
    endcase
  end
endmodule
