// Feedback-ratio calibration and pixel timing pass-through for one LOFIC column.
module lofic_ctrl #(
  parameter int PGOOD_SETTLE = 16,
  parameter int RST_CLOCKS   = 6,
  parameter int AZ_CLOCKS    = 3,
  parameter int INJ_CLOCKS   = 1,
  parameter int SMP_CLOCKS   = 6,
  parameter int HOLD_CLOCKS  = 1,
  parameter int FB_SETTLE    = 4
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PGOOD,     // async
  input  logic       CAL_REQ,   // async
  input  logic       IDLE,
  input  logic       T_RST,
  input  logic       T_TG,
  input  logic       T_SG,
  input  logic       T_SEL,
  input  logic       T_FBEN,
  input  logic       T_FBOFF,
  input  logic       CMP,       // async, from the comparator latch
  output logic       RST,
  output logic       TG,
  output logic       SG,
  output logic       SEL,
  output logic       FBEN,
  output logic       FBOFF,
  output logic [3:0] FE,
  output logic       INJ5,
  output logic       INJ8,
  output logic       SA,
  output logic       SB,
  output logic       AZA,
  output logic       AZB,
  output logic       AZO,
  output logic       XFER,
  output logic       LATCH,
  output logic       BUSY,
  output logic [3:0] CODE,
  output logic       CAL_FAIL,
  output logic [3:0] PASS1_CODE,
  output logic [3:0] PASS2_CODE
);

  localparam int PHASE_CLOCKS = RST_CLOCKS + AZ_CLOCKS + INJ_CLOCKS + SMP_CLOCKS + HOLD_CLOCKS;
  localparam int AZ_END       = RST_CLOCKS + AZ_CLOCKS;
  localparam int INJ_START    = AZ_END + INJ_CLOCKS;
  localparam int SMP_END      = INJ_START + SMP_CLOCKS;
  localparam int XFER_END     = RST_CLOCKS - 2;
  localparam int AZO_END      = RST_CLOCKS - 1;
  localparam int WAIT_CLOCKS  = 3;
  localparam int COUNT_WIDTH  = $clog2(PHASE_CLOCKS + 1);
  localparam int PGOOD_WIDTH  = $clog2(PGOOD_SETTLE + 1);
  localparam int FB_WIDTH     = $clog2(FB_SETTLE + 1);

  // Clocks from the start of a search to its result: eight decisions of two phases, the
  // transfer, the latch and the wait for the synchronized CMP, then the check pair and
  // the close. The benches size their windows from this count (benches/lofic_search.inc).
  localparam int DECISION_CLOCKS = 2 * PHASE_CLOCKS + 2 + WAIT_CLOCKS;
  localparam int SEARCH_CLOCKS   = 8 * DECISION_CLOCKS + 2 * PHASE_CLOCKS + 1;

  typedef enum logic [2:0] {
    S_PASS,
    S_PHASE,
    S_SHARE,
    S_LATCH,
    S_WAIT,
    S_CLOSE
  } state_t;

  // SYNCHRONIZERS
  logic [1:0] cmp_meta, pgood_meta, cal_req_meta;
  logic       cal_req_last;
  logic       cmp_sync, pgood_sync, cal_req_rise;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      cmp_meta     <= '0;
      pgood_meta   <= '0;
      cal_req_meta <= '0;
      cal_req_last <= 1'b0;
    end else begin
      cmp_meta     <= {cmp_meta[0], CMP};
      pgood_meta   <= {pgood_meta[0], PGOOD};
      cal_req_meta <= {cal_req_meta[0], CAL_REQ};
      cal_req_last <= cal_req_meta[1];
    end
  end

  assign cmp_sync     = cmp_meta[1];
  assign pgood_sync   = pgood_meta[1];
  assign cal_req_rise = cal_req_meta[1] & ~cal_req_last;

  // SUPPLY SETTLE
  logic [PGOOD_WIDTH-1:0] pgood_count;
  logic                   power_good;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      pgood_count <= '0;
    else if (!pgood_sync)
      pgood_count <= '0;
    else if (pgood_count != PGOOD_WIDTH'(PGOOD_SETTLE))
      pgood_count <= pgood_count + 1'b1;
  end

  assign power_good = (pgood_count == PGOOD_WIDTH'(PGOOD_SETTLE));

  // SEARCH SEQUENCER
  state_t                 state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic                   pass, pass_next;          // 1 = CA and CB exchanged
  logic                   check, check_next;        // final check pair
  logic                   second, second_next;      // second phase of a decision
  logic [1:0]             bit_index, bit_index_next;
  logic [3:0]             work, work_next;          // code so far, or the result
  logic [3:0]             code0, code0_next;        // pass 1 result
  logic [3:0]             code1, code1_next;        // pass 2 result
  logic                   failed, failed_next;      // comparator never changed
  logic [7:0]             samples, samples_next;    // raw CMP of every decision
  logic                   pending, pending_next;
  logic                   finish;
  logic [3:0]             trial;
  logic [3:0]             decided;
  logic [3:0]             code_mean;
  logic [7:0]             samples_all;
  logic                   stuck;

  assign trial = work | (4'b0001 << bit_index);

  always_comb begin
    state_next     = state;
    count_next     = count;
    pass_next      = pass;
    check_next     = check;
    second_next    = second;
    bit_index_next = bit_index;
    work_next      = work;
    code0_next     = code0;
    code1_next     = code1;
    failed_next    = failed;
    samples_next   = samples;
    pending_next   = pending;
    finish         = 1'b0;
    decided        = (cmp_sync ^ pass) ? trial : work;
    code_mean      = 4'((5'(code0) + 5'(decided) + 5'd1) >> 1);  // rounds up, as each truncating pass rounds down
    samples_all    = {samples[6:0], cmp_sync};
    stuck          = (samples_all == 8'h00) || (samples_all == 8'hFF);

    case (state)
      S_PASS: begin
        if (pending && power_good && IDLE && T_RST) begin
          state_next     = S_PHASE;
          count_next     = '0;
          pass_next      = 1'b0;
          check_next     = 1'b0;
          second_next    = 1'b0;
          bit_index_next = 2'd3;
          work_next      = '0;
          samples_next   = '0;
          failed_next    = 1'b0;
          pending_next   = 1'b0;
        end
      end

      S_PHASE: begin
        if (count == COUNT_WIDTH'(PHASE_CLOCKS - 1)) begin
          count_next = '0;
          if (!second)
            second_next = 1'b1;
          else if (check)
            state_next = S_CLOSE;
          else
            state_next = S_SHARE;
        end else begin
          count_next = count + 1'b1;
        end
      end

      S_SHARE: state_next = S_LATCH;

      S_LATCH: begin
        state_next = S_WAIT;
        count_next = '0;
      end

      S_WAIT: begin
        if (count == COUNT_WIDTH'(WAIT_CLOCKS - 1)) begin
          state_next    = S_PHASE;
          count_next    = '0;
          second_next   = 1'b0;
          samples_next  = samples_all;
          if (bit_index != 2'd0) begin
            bit_index_next = bit_index - 1'b1;
            work_next      = decided;
          end else if (!pass) begin
            code0_next     = decided;
            pass_next      = 1'b1;
            bit_index_next = 2'd3;
            work_next      = '0;
          end else begin
            // The check pair runs at the code that will be published, so a failed
            // search checks the code it keeps.
            code1_next  = decided;
            failed_next = stuck;
            pass_next   = 1'b0;
            check_next  = 1'b1;
            work_next   = stuck ? CODE : code_mean;
          end
        end else begin
          count_next = count + 1'b1;
        end
      end

      S_CLOSE: begin
        state_next = S_PASS;
        finish     = 1'b1;
      end

      default: state_next = S_PASS;
    endcase

    // The search gives the pixel back as soon as the frame timing leaves the idle reset.
    if (state != S_PASS && !(IDLE && T_RST)) begin
      state_next   = S_PASS;
      pending_next = 1'b1;
      finish       = 1'b0;
    end

    if (cal_req_rise)
      pending_next = 1'b1;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= S_PASS;
      count     <= '0;
      pass      <= 1'b0;
      check     <= 1'b0;
      second    <= 1'b0;
      bit_index <= 2'd3;
      work      <= '0;
      code0     <= '0;
      code1     <= '0;
      failed    <= 1'b0;
      samples   <= '0;
      pending   <= 1'b1;
    end else begin
      state     <= state_next;
      count     <= count_next;
      pass      <= pass_next;
      check     <= check_next;
      second    <= second_next;
      bit_index <= bit_index_next;
      work      <= work_next;
      code0     <= code0_next;
      code1     <= code1_next;
      failed    <= failed_next;
      samples   <= samples_next;
      pending   <= pending_next;
    end
  end

  // RESULT
  logic [3:0] code_next;

  assign code_next = finish ? work : CODE;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      CODE       <= '0;
      CAL_FAIL   <= 1'b0;
      PASS1_CODE <= '0;
      PASS2_CODE <= '0;
    end else if (finish) begin
      CODE       <= code_next;
      CAL_FAIL   <= failed;
      PASS1_CODE <= code0;
      PASS2_CODE <= code1;
    end
  end

  // FEEDBACK-ON RESET
  // A feedback-on reset keeps the pixel reset high until FBEN has been high for
  // FB_SETTLE clocks, and holds FBEN one clock past the falling RST.
  logic                fb_active;
  logic [FB_WIDTH-1:0] fb_count;   // clocks with FBEN high, saturating
  logic                fb_start;
  logic                pass_rst;
  logic                pass_fben;
  logic                fben_next;

  // A change to feedback off ends the forcing at once, so FBEN is never on while YCL
  // clamps CSY. A search that hands the pixel back starts a forcing at that edge, since
  // the search's own reset may end there with T_RST already low.
  assign fb_start  = !T_FBOFF && (T_RST || state != S_PASS);
  assign pass_rst  = T_RST || (!T_FBOFF && (fb_active || state != S_PASS) && fb_count < FB_WIDTH'(FB_SETTLE));
  assign pass_fben = T_FBEN || fb_start || (!T_FBOFF && fb_active);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      fb_active <= 1'b0;
    else if (state_next != S_PASS || T_FBOFF)
      fb_active <= 1'b0;
    else
      fb_active <= (fb_start || fb_active) && pass_rst;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      fb_count <= '0;
    else if (!fben_next)
      fb_count <= '0;
    else if (fb_count != FB_WIDTH'(FB_SETTLE))
      fb_count <= fb_count + 1'b1;
  end

  // PIXEL CONTROLS
  // CA takes the first phase of every decision and CB the second. Pass 2 runs the
  // feedback-on phase first, so an error that follows the order of the phases
  // changes sign between the passes, as one that follows the capacitor does.
  // The pair's gates are cut from the held samples while they are taken, and join
  // them one clock before the latch. In the first phase's reset the gates sit on the
  // clamp level through XFER. XFER opens first and AZO a clock later, so the offset
  // that the store holds includes XFER's own charge. Floating gates follow the
  // preamp's settling, so the store is not moved later, where they float for longer.
  logic cap_b;     // the phase works on CB
  logic mode_on;   // the phase runs with the feedback on
  logic clear_b;   // CB's input is cleared during the first phase's reset
  logic store;     // the preamp's outputs are stored on the latch side
  logic clamp_g;   // the gates are clamped through XFER

  assign cap_b   = second_next;
  assign mode_on = second_next ^ pass_next;
  assign clear_b = !second_next && (count_next < COUNT_WIDTH'(RST_CLOCKS));
  assign store   = !second_next && (count_next < COUNT_WIDTH'(AZO_END));
  assign clamp_g = !second_next && (count_next < COUNT_WIDTH'(XFER_END));

  always_comb begin
    fben_next = FBEN;
    if (state_next == S_PASS)
      fben_next = pass_fben;
    else if (state_next == S_PHASE && count_next == COUNT_WIDTH'(1))
      fben_next = mode_on;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      RST   <= 1'b0;
      TG    <= 1'b0;
      SG    <= 1'b0;
      SEL   <= 1'b0;
      FBEN  <= 1'b0;
      FBOFF <= 1'b0;
      FE    <= '0;
      INJ5  <= 1'b0;
      INJ8  <= 1'b0;
      SA    <= 1'b0;
      SB    <= 1'b0;
      AZA   <= 1'b0;
      AZB   <= 1'b0;
      AZO   <= 1'b0;
      XFER  <= 1'b0;
      LATCH <= 1'b0;
      BUSY  <= 1'b0;
    end else begin
      FBEN <= fben_next;

      if (state_next == S_PASS) begin
        RST   <= pass_rst;
        TG    <= T_TG;
        SG    <= T_SG;
        SEL   <= T_SEL;
        FBOFF <= T_FBOFF;
        FE    <= code_next;
        INJ5  <= 1'b0;
        INJ8  <= 1'b0;
        SA    <= 1'b0;
        SB    <= 1'b0;
        AZA   <= 1'b0;
        AZB   <= 1'b0;
        AZO   <= 1'b0;
        XFER  <= 1'b0;
        LATCH <= 1'b0;
        BUSY  <= 1'b0;
      end else begin
        TG    <= 1'b0;
        SG    <= 1'b1;
        SEL   <= 1'b1;
        BUSY  <= 1'b1;
        LATCH <= (state_next == S_LATCH);

        if (state_next == S_PHASE) begin
          // The sample switch opens a clock before the next reset or the latch, so
          // COL does not move while the switch turns off.
          RST <= (count_next < COUNT_WIDTH'(RST_CLOCKS));
          SA  <= !cap_b && (count_next < COUNT_WIDTH'(SMP_END));
          SB  <= cap_b && (count_next < COUNT_WIDTH'(SMP_END)) || clear_b;
          AZA <= !cap_b && (count_next < COUNT_WIDTH'(AZ_END));
          AZB <= cap_b && (count_next < COUNT_WIDTH'(AZ_END)) || clear_b;
          AZO  <= store;
          XFER <= clamp_g;

          // Mode and injector changes wait for the second reset clock, so RST is already high.
          if (count_next == COUNT_WIDTH'(1)) begin
            INJ5  <= 1'b0;
            INJ8  <= 1'b0;
            FBOFF <= !mode_on;
            FE    <= check_next ? work_next : (work_next | (4'b0001 << bit_index_next));
          end

          if (count_next == COUNT_WIDTH'(INJ_START)) begin
            INJ5 <= !mode_on;
            INJ8 <= mode_on;
          end
        end else begin
          RST <= (state_next == S_CLOSE);
          SA  <= 1'b0;
          SB  <= 1'b0;
          AZA  <= 1'b0;
          AZB  <= 1'b0;
          AZO  <= 1'b0;
          XFER <= (state_next != S_CLOSE);
        end
      end
    end
  end

endmodule
