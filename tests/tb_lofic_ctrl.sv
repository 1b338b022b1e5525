// Self-checking testbench for lofic_ctrl with a stand-in comparator.
`timescale 1ns / 1ps

module tb_lofic_ctrl;

  localparam int TARGET   = 9;
  localparam int OFFSET   = 2;
  localparam int AZ_CLK   = 3;
  localparam int INJ_CLK  = 1;
  localparam int SMP_CLK  = 6;
  localparam int SETTLE   = 4;

  localparam int CMP_MODEL = 0;
  localparam int CMP_LOW   = 1;
  localparam int CMP_HIGH  = 2;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PGOOD = 1'b0;
  logic       CAL_REQ = 1'b0;
  logic       IDLE = 1'b0;
  logic       T_RST = 1'b0;
  logic       T_TG = 1'b0;
  logic       T_SG = 1'b0;
  logic       T_SEL = 1'b0;
  logic       T_FBEN = 1'b0;
  logic       T_FBOFF = 1'b1;
  logic       CMP = 1'b0;

  logic       RST, TG, SG, SEL, FBEN, FBOFF;
  logic [3:0] FE;
  logic       INJ5, INJ8, SA, SB, AZA, AZB, AZO, XFER, LATCH, BUSY;
  logic [3:0] CODE;
  logic       CAL_FAIL;
  logic [3:0] PASS1_CODE, PASS2_CODE;

  lofic_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .PGOOD(PGOOD), .CAL_REQ(CAL_REQ), .IDLE(IDLE),
    .T_RST(T_RST), .T_TG(T_TG), .T_SG(T_SG), .T_SEL(T_SEL), .T_FBEN(T_FBEN),
    .T_FBOFF(T_FBOFF), .CMP(CMP),
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .BUSY(BUSY), .CODE(CODE), .CAL_FAIL(CAL_FAIL),
    .PASS1_CODE(PASS1_CODE), .PASS2_CODE(PASS2_CODE)
  );

  int search_clocks;
  initial search_clocks = dut.SEARCH_CLOCKS;

  always #50 CLK = ~CLK;

  int errors = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("ERROR at %0t: %s", $time, what);
    end
  endtask

  // STAND-IN COMPARATOR
  // CMP = 1 when the trial code is under the threshold. The threshold moves by
  // the offset in opposite directions in the two passes, as a real offset would.
  int   cmp_mode = CMP_MODEL;
  int   latches = 0;
  logic exchanged = 1'b0;   // last on phase was sampled on CA

  always @(negedge CLK)
    if (BUSY && FBEN && !RST && (SA || SB))
      exchanged <= SA;

  always @(posedge LATCH) begin
    latches++;
    #20;
    case (cmp_mode)
      CMP_LOW:  CMP = 1'b0;
      CMP_HIGH: CMP = 1'b1;
      default:  CMP = (FE < (exchanged ? TARGET - OFFSET : TARGET + OFFSET)) ^ exchanged;
    endcase
  end

  // CONTINUOUS CHECKS
  logic [32:0] outputs, outputs_last;
  logic        t_tg_q, t_sg_q, t_sel_q, t_fboff_q, t_fben_q;
  logic        busy_last = 1'b0;
  logic        rst_last = 1'b0;
  logic [7:0]  mode_last;
  logic        inj_last = 1'b0;
  logic        az_last = 1'b0;
  logic        s_last = 1'b0;
  logic        azo_last = 1'b0;
  logic        xfer_last = 1'b0;
  int          since_rst_fall = 0;
  bit          started = 1'b0;

  assign outputs = {XFER, PASS2_CODE, PASS1_CODE, AZO, CAL_FAIL, CODE, BUSY, LATCH, AZB, AZA, SB, SA,
                    INJ8, INJ5, FE, FBOFF, FBEN, SEL, SG, TG, RST};

  always @(posedge CLK) begin
    t_tg_q    <= T_TG;
    t_sg_q    <= T_SG;
    t_sel_q   <= T_SEL;
    t_fboff_q <= T_FBOFF;
    t_fben_q  <= T_FBEN;
    started   <= RST_N;
  end

  always @(negedge CLK) begin
    if (started) begin
      check(!$isunknown(outputs), $sformatf("X on outputs %b", outputs));

      if (BUSY) begin
        check(SG && SEL && !TG, "search does not own SG, SEL, TG");
      end else if (!busy_last) begin
        check(FE == CODE, "FE differs from CODE in pass-through");
        check(!(INJ5 || INJ8 || SA || SB || AZA || AZB || AZO || XFER || LATCH),
              "switches active in pass-through");
        check(TG == t_tg_q && SG == t_sg_q && SEL == t_sel_q && FBOFF == t_fboff_q,
              "pass-through does not follow T_*");
      end

      // Mode and code edges and the injector return need RST high on both sides,
      // aborts aside. Only the injection itself happens with RST low.
      if (busy_last && IDLE && T_RST &&
          ({FBEN, FBOFF, FE} != mode_last[7:2] || (mode_last[1:0] & ~{INJ5, INJ8}) != 2'b00))
        check(RST && rst_last, "mode or injector changed outside reset");

      if (BUSY) begin
        since_rst_fall = (rst_last && !RST) ? 0 : since_rst_fall + 1;
        if ((INJ5 || INJ8) && !inj_last)
          check(since_rst_fall == AZ_CLK + INJ_CLK, "injection out of place");
        if (!(AZA || AZB) && az_last && !RST)
          check(since_rst_fall == AZ_CLK, "autozero opened out of place");
        if (!(SA || SB) && s_last)
          check(since_rst_fall == AZ_CLK + INJ_CLK + SMP_CLK, "sample opened out of place");
        if (!(SA || SB) && s_last)
          check(!RST && !LATCH, "sample opened with the reset or the latch");
      end

      // The outputs are stored only while both samples sit on their clamps, after the
      // gates are cut from them.
      if (AZO)
        check(RST && AZA && AZB && SA && SB, "output store outside the clamps");
      if (azo_last && !AZO && BUSY)
        check(AZA && AZB && RST && !XFER, "output store opened out of order");

      // The gates meet the samples only while both are clamped or both are held.
      if (XFER && (SA || SB))
        check(AZA && AZB && SA && SB && RST, "gates joined to a sample being taken");
      if (xfer_last && !XFER && BUSY)
        check(AZO && AZA && AZB, "gates cut from the clamps out of order");
      if (LATCH)
        check(XFER && xfer_last && !SA && !SB, "latch without the gates on the held samples");

      busy_last    = BUSY;
      rst_last     = RST;
      mode_last    = {FBEN, FBOFF, FE, INJ5, INJ8};
      inj_last     = INJ5 || INJ8;
      az_last      = AZA || AZB;
      s_last       = SA || SB;
      azo_last     = AZO;
      xfer_last    = XFER;
      outputs_last = outputs;
    end
  end

  // CHECK PAIR CODES
  // FE at the last two injections of a search, which belong to the check pair.
  logic [3:0] fe_before = '0;
  logic [3:0] fe_last = '0;
  logic [3:0] check_off = '0;
  logic [3:0] check_on = '0;
  logic       check_inj = 1'b0;
  logic       busy_last_check = 1'b0;

  always @(negedge CLK) begin
    if (started && BUSY && (INJ5 || INJ8) && !check_inj) begin
      fe_before = fe_last;
      fe_last   = FE;
    end
    if (started && !BUSY && busy_last_check) begin
      check_off = fe_before;
      check_on  = fe_last;
    end
    check_inj       = INJ5 || INJ8;
    busy_last_check = BUSY;
  end

  // PHASE ORDER
  // CA takes the first phase of every decision and CB the second. The first four
  // decisions run the feedback-off phase first, the next four the feedback-on phase,
  // and the closing check pair runs off then on. CB is cleared during the first
  // phase's reset.
  int   injections = 0;
  int   phase, decision;
  logic second;
  logic order_busy = 1'b0;
  logic order_inj = 1'b0;

  always @(negedge CLK) begin
    if (started && BUSY && !order_busy)
      injections = 0;
    if (started && BUSY && (INJ5 || INJ8) && !order_inj) begin
      phase    = injections % 2;
      decision = injections / 2;
      second   = (decision >= 4 && decision < 8);
      check(SA == (phase == 0) && SB == (phase == 1), "phase on the wrong capacitor");
      check(INJ8 == (phase ^ second), $sformatf("injection %0d in the wrong mode", injections));
      check(FBEN == INJ8 && FBOFF == INJ5, "mode does not match the injector group");
      injections++;
    end
    if (started && !BUSY && !order_busy && t_fboff_q)
      check(FBEN == t_fben_q, "FBEN forced while the timing asks for feedback off");
    if (started && BUSY && RST && SA && AZA)
      check(SB && AZB, "CB not cleared in the first phase's reset");
    order_busy = BUSY;
    order_inj  = INJ5 || INJ8;
  end

  // HELPERS
  task automatic clocks(input int n);
    repeat (n) @(negedge CLK);
  endtask

  task automatic wait_busy(input logic level, input int limit, input string what);
    int n;
    n = 0;
    while (BUSY !== level && n < limit) begin
      @(negedge CLK);
      n++;
    end
    check(BUSY === level, what);
  endtask

  task automatic request;
    #33 CAL_REQ = 1'b1;
    #420 CAL_REQ = 1'b0;
  endtask

  task automatic run_search(input string name);
    int first, length;
    first = latches;
    wait_busy(1'b1, 50, {name, ": search did not start"});
    length = 0;
    while (BUSY === 1'b1 && length < 1000) begin
      @(negedge CLK);
      length++;
    end
    check(BUSY === 1'b0, {name, ": search did not end"});
    @(negedge CLK);
    check(length == search_clocks, $sformatf("%s: search took %0d clocks, not %0d", name, length,
                                             search_clocks));
    check(latches - first == 8, $sformatf("%s: %0d decisions", name, latches - first));
    check(check_off == CODE && check_on == CODE,
          $sformatf("%s: check pair at %0d and %0d, CODE %0d", name, check_off, check_on, CODE));
    $display("%s: CODE = %0d, CAL_FAIL = %0d, passes %0d and %0d, %0d clocks", name, CODE, CAL_FAIL,
             PASS1_CODE, PASS2_CODE, length);
    if (!CAL_FAIL)
      check(CODE == (PASS1_CODE + PASS2_CODE + 1) / 2, $sformatf("%s: CODE is not the rounded mean", name));
  endtask

  // Drive one T_RST pulse in pass-through and report how RST and FBEN answer.
  task automatic reset_pulse(input int length, output int rst_high, output int fben_lead,
                             output int fben_tail);
    int rst_rise, rst_fall, fben_rise, fben_fall, n;
    rst_rise = -1; rst_fall = -1; fben_rise = -1; fben_fall = -1;
    T_RST = 1'b1;
    for (n = 0; n < length + 20; n++) begin
      @(negedge CLK);
      if (n == length - 1) T_RST = 1'b0;
      if (RST && rst_rise < 0) rst_rise = n;
      if (!RST && rst_rise >= 0 && rst_fall < 0) rst_fall = n;
      if (FBEN && fben_rise < 0) fben_rise = n;
      if (!FBEN && fben_rise >= 0 && fben_fall < 0) fben_fall = n;
    end
    rst_high  = rst_fall - rst_rise;
    fben_lead = (fben_rise < 0) ? -1 : rst_fall - fben_rise;
    fben_tail = (fben_rise < 0) ? -1 : fben_fall - rst_fall;
  endtask

  // SEQUENCE
  int   rst_high, fben_lead, fben_tail, pgood_time, started_at_edge, seen_at_edge;
  logic [3:0] code_before;

  initial begin
    $timeformat(-9, 0, " ns", 10);
    clocks(3);
    #10 RST_N = 1'b1;
    IDLE  = 1'b1;
    T_RST = 1'b1;
    clocks(5);

    // Power-up search waits for PGOOD to settle
    #17 PGOOD = 1'b1;
    pgood_time = $time;
    wait_busy(1'b1, 40, "power-up: search did not start");
    check(($time - pgood_time) >= 100 * 18, "power-up: search started before PGOOD settled");
    run_search("power-up");
    check(!CAL_FAIL && CODE >= TARGET - 1 && CODE <= TARGET + 1, "power-up: code off target");

    // Feedback-on reset stretching
    clocks(3);
    T_RST = 1'b0;
    T_FBOFF = 1'b0;
    clocks(5);
    reset_pulse(1, rst_high, fben_lead, fben_tail);
    $display("feedback-on, 1-clock T_RST: RST high %0d, FBEN lead %0d, tail %0d",
             rst_high, fben_lead, fben_tail);
    check(rst_high == SETTLE && fben_lead >= SETTLE && fben_tail == 1, "short reset not stretched");
    clocks(5);
    reset_pulse(10, rst_high, fben_lead, fben_tail);
    $display("feedback-on, 10-clock T_RST: RST high %0d, FBEN lead %0d, tail %0d",
             rst_high, fben_lead, fben_tail);
    check(rst_high == 10 && fben_lead >= SETTLE && fben_tail == 1, "long reset misshaped");
    T_FBOFF = 1'b1;
    clocks(5);
    reset_pulse(1, rst_high, fben_lead, fben_tail);
    $display("feedback-off, 1-clock T_RST: RST high %0d, FBEN lead %0d", rst_high, fben_lead);
    check(rst_high == 1 && fben_lead == -1, "conventional reset altered");

    // Change to feedback off inside a feedback-on reset
    T_FBOFF = 1'b0;
    T_RST = 1'b1;
    clocks(6);
    check(FBEN, "feedback-on reset without FBEN");
    T_FBOFF = 1'b1;
    clocks(6);
    T_RST = 1'b0;
    clocks(3);
    check(!FBEN && FBOFF && !RST, "mode change left FBEN on");

    // Stuck comparator keeps the old code
    T_RST = 1'b1;
    code_before = CODE;
    cmp_mode = CMP_HIGH;
    request();
    run_search("stuck high");
    check(CAL_FAIL && CODE == code_before, "stuck high: no CAL_FAIL or code lost");
    cmp_mode = CMP_LOW;
    request();
    run_search("stuck low");
    check(CAL_FAIL && CODE == code_before, "stuck low: no CAL_FAIL or code lost");

    // Request during an exposure waits for the idle reset
    cmp_mode = CMP_MODEL;
    T_RST = 1'b0;
    clocks(2);
    request();
    clocks(100);
    check(!BUSY, "exposure: search started with T_RST low");
    T_RST = 1'b1;
    run_search("after exposure");
    check(!CAL_FAIL && CODE >= TARGET - 1 && CODE <= TARGET + 1, "after exposure: code off target");

    // IDLE falling aborts and leaves the search pending
    code_before = CODE;
    cmp_mode = CMP_HIGH;
    request();
    wait_busy(1'b1, 50, "abort: search did not start");
    clocks(150);
    IDLE = 1'b0;
    clocks(1);
    check(!BUSY, "abort: BUSY still high");
    clocks(50);
    check(!BUSY && CODE == code_before && !CAL_FAIL, "abort: result changed");
    cmp_mode = CMP_MODEL;
    IDLE = 1'b1;
    run_search("restart");
    check(!CAL_FAIL && CODE >= TARGET - 1 && CODE <= TARGET + 1, "restart: code off target");

    // Request in the last idle clocks: IDLE falls 0 to 5 clocks after the request,
    // which covers the clock in which the request is first seen and the clock in which
    // the search starts. The search must stay pending and run whole in the next gap.
    started_at_edge = 0;
    seen_at_edge = 0;
    for (int lead = 0; lead < 6; lead++) begin
      int busy_clocks;
      code_before = CODE;
      cmp_mode = CMP_HIGH;
      #33 CAL_REQ = 1'b1;
      clocks(lead);
      IDLE = 1'b0;
      if (BUSY) started_at_edge++;
      if (!BUSY && dut.pending) seen_at_edge++;
      busy_clocks = 0;
      repeat (40) begin
        @(negedge CLK);
        if (BUSY) busy_clocks++;
      end
      CAL_REQ = 1'b0;
      check(busy_clocks == 0, $sformatf("last idle clock, lead %0d: BUSY for %0d clocks with IDLE low",
                                        lead, busy_clocks));
      check(CODE == code_before && !CAL_FAIL, $sformatf("last idle clock, lead %0d: result changed", lead));
      cmp_mode = CMP_MODEL;
      IDLE = 1'b1;
      run_search($sformatf("last idle clock, lead %0d", lead));
      check(!CAL_FAIL && CODE >= TARGET - 1 && CODE <= TARGET + 1,
            $sformatf("last idle clock, lead %0d: code off target", lead));
    end
    check(seen_at_edge > 0 && started_at_edge > 0,
          "last idle clock: no lead met the request or the start in the last idle clock");

    // Shortest idle gap: IDLE high for one clock less than the search and its start
    // leaves the search pending, one clock more lets it finish.
    for (int gap = search_clocks - 1; gap <= search_clocks + 1; gap++) begin
      IDLE = 1'b0;
      request();
      clocks(5);
      IDLE = 1'b1;
      clocks(gap);
      IDLE = 1'b0;
      clocks(5);
      if (dut.pending)
        $display("idle gap of %0d clocks: search pending", gap);
      else
        $display("idle gap of %0d clocks: search finished", gap);
      check(dut.pending == (gap < search_clocks + 1), $sformatf("idle gap of %0d clocks misjudged", gap));
    end
    IDLE = 1'b1;
    wait_busy(1'b0, 1000, "shortest gap: pending search did not end");
    clocks(5);

    clocks(10);
    $display("%0d checks, %0d errors", checks, errors);
    if (errors == 0)
      $display("%0d passed, 0 failed", checks);
    else
      $display("%0d passed, %0d failed", checks - errors, errors);
    $finish;
  end

  initial begin
    #5ms;
    $display("ERROR: timeout");
    $finish;
  end

endmodule
