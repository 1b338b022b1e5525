// Self-checking bench of the calibration controller around the column model.
`timescale 1ns / 1ps

module tb_logic;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PGOOD = 1'b0;
  logic       CAL_REQ = 1'b0;
  logic       IDLE = 1'b1;
  logic       T_RST = 1'b1;
  logic       T_TG = 1'b0;
  logic       T_SG = 1'b1;
  logic       T_SEL = 1'b1;
  logic       T_FBEN = 1'b0;
  logic       T_FBOFF = 1'b0;
  real        photo = 0.0;

  logic       cmp_model, cmp;
  logic       stuck = 1'b0;
  logic       stuck_level = 1'b0;

  logic       RST, TG, SG, SEL, FBEN, FBOFF;
  logic [3:0] FE;
  logic       INJ5, INJ8, SA, SB, AZA, AZB, AZO, XFER, LATCH, BUSY;
  logic [3:0] CODE;
  logic       CAL_FAIL;
  logic [3:0] PASS1_CODE, PASS2_CODE;

  assign cmp = stuck ? stuck_level : cmp_model;

  lofic_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .PGOOD(PGOOD), .CAL_REQ(CAL_REQ), .IDLE(IDLE),
    .T_RST(T_RST), .T_TG(T_TG), .T_SG(T_SG), .T_SEL(T_SEL), .T_FBEN(T_FBEN),
    .T_FBOFF(T_FBOFF), .CMP(cmp),
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .BUSY(BUSY), .CODE(CODE), .CAL_FAIL(CAL_FAIL),
    .PASS1_CODE(PASS1_CODE), .PASS2_CODE(PASS2_CODE)
  );

  lofic_column_model column (
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .PHOTO(photo), .CMP(cmp_model)
  );

  always #50 CLK = ~CLK;

  int search_clocks;
  int fb_settle;
  int clock_limit;
  string case_name;
  string scenario;

  initial begin
    search_clocks = dut.SEARCH_CLOCKS;
    fb_settle     = dut.FB_SETTLE;
    clock_limit   = 40 * search_clocks;
  end

  // CHECKS
  int checks = 0;
  int errors = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("ERROR at %0d ns: %s", $time, what);
    end
  endfunction

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // PARAMETER CHANGES
  // A change of the model's parameters stands for a drift of the column. A search that
  // straddles one is not held to either best code.
  int    epoch = 0;
  string drift_file[2];

  task automatic drift(input int which);
    column.read_params(drift_file[which]);
    epoch++;
  endtask

  // MONITOR
  // Every clock, at the falling edge, half a period after the controller's outputs change.
  logic idle_at_edge = 1'b0;
  logic t_tg_q, t_sg_q, t_sel_q, t_fboff_q;
  logic busy_q = 1'b0;
  logic rst_q = 1'b0;
  int   fben_run = 0;
  int   busy_length = 0;
  int   clock_count = 0;
  int   start_clock = 0;
  int   finish_clock = 0;
  int   gap_before = 0;
  logic [3:0] code_at_start;
  logic fail_at_start;
  int   epoch_at_start;
  int   finished = 0;
  int   aborted = 0;
  bit   expect_fail = 1'b0;
  bit   monitoring = 1'b0;

  always @(posedge CLK) begin
    idle_at_edge <= IDLE && T_RST;
    t_tg_q       <= T_TG;
    t_sg_q       <= T_SG;
    t_sel_q      <= T_SEL;
    t_fboff_q    <= T_FBOFF;
  end

  always @(negedge CLK) begin
    clock_count++;
    if (clock_count > clock_limit)
      $fatal(1, "case %s did not end within %0d clocks", case_name, clock_limit);

    if (monitoring) begin
      check(!(FBEN && FBOFF), "FBEN on while FBOFF clamps CSY");

      if (BUSY) begin
        check(idle_at_edge, "search holds the pixel outside the idle reset");
        check(SG && SEL && !TG, "search does not own SG, SEL and TG");
      end else begin
        check(TG == t_tg_q && SG == t_sg_q && SEL == t_sel_q && FBOFF == t_fboff_q,
              "pass-through does not follow the timing");
        check(FE == CODE, $sformatf("FE %0d differs from CODE %0d in pass-through", FE, CODE));
        check(!(INJ5 || INJ8 || SA || SB || AZA || AZB || AZO || XFER || LATCH),
              "sampling controls active in pass-through");
      end

      // SEARCH ACCOUNTING
      if (BUSY && !busy_q) begin
        busy_length    = 0;
        start_clock    = clock_count;
        gap_before     = clock_count - finish_clock;
        code_at_start  = CODE;
        fail_at_start  = CAL_FAIL;
        epoch_at_start = epoch;
      end
      if (BUSY)
        busy_length++;
      if (!BUSY && busy_q) begin
        if (idle_at_edge) begin
          finished++;
          finish_clock = clock_count;
          check(busy_length == search_clocks,
                $sformatf("search took %0d clocks, not %0d", busy_length, search_clocks));
          check(CAL_FAIL == expect_fail, $sformatf("CAL_FAIL %0d after a search, expected %0d", CAL_FAIL,
                                                   expect_fail));
          if (CAL_FAIL)
            check(CODE == code_at_start, $sformatf("failed search published %0d over %0d", CODE, code_at_start));
          else if (epoch == epoch_at_start)
            check(distance(int'(CODE), column.best_code) <= 1,
                  $sformatf("search published %0d, model's best code %0d (passes %0d and %0d)", CODE,
                            column.best_code, PASS1_CODE, PASS2_CODE));
          $display("search %0d ended at %0d ns: CODE %0d, CAL_FAIL %0d, passes %0d and %0d, best %0d", finished,
                   $time, CODE, CAL_FAIL, PASS1_CODE, PASS2_CODE, column.best_code);
        end else begin
          aborted++;
          check(CODE == code_at_start && CAL_FAIL == fail_at_start, "aborted search changed the result");
          check(dut.pending, "aborted search is not pending");
          $display("search aborted at %0d ns after %0d clocks", $time, busy_length);
        end
      end

      // FEEDBACK-ON RESETS
      // A reset that opens into a feedback-on exposure must end with FBEN settled for
      // FB_SETTLE clocks and held one clock past the falling RST.
      if (RST && !BUSY && !FBOFF)
        check(FBEN, "feedback-on reset without FBEN");
      if (rst_q && !RST && !BUSY && !FBOFF)
        check(FBEN && fben_run >= fb_settle,
              $sformatf("feedback-on reset ended after %0d clocks of FBEN, FBEN now %0d", fben_run, FBEN));
    end

    fben_run = FBEN ? fben_run + 1 : 0;
    busy_q   = BUSY;
    rst_q    = RST;
  end

  // HELPERS
  // Inputs change 1 ns after a falling clock edge, after the monitor has run.
  task automatic clocks(input int n);
    repeat (n) @(negedge CLK);
    #1;
  endtask

  task automatic request();
    fork
      begin
        CAL_REQ = 1'b1;
        clocks(4);
        CAL_REQ = 1'b0;
      end
    join_none
  endtask

  task automatic wait_searches(input int count, input string what);
    int target;
    int limit;
    int n;
    target = finished + count;
    limit  = count * (search_clocks + 20);
    n      = 0;
    while (finished < target && n < limit) begin
      clocks(1);
      n++;
    end
    check(finished >= target, $sformatf("%s: %0d of %0d searches finished", what, count - (target - finished),
                                        count));
  endtask

  task automatic wait_busy(input string what);
    int n;
    n = 0;
    while (!BUSY && n < 20) begin
      clocks(1);
      n++;
    end
    check(BUSY, $sformatf("%s: search did not start", what));
  endtask

  task automatic power_up();
    clocks(22);
    RST_N = 1'b1;
    monitoring = 1'b1;
    clocks(2);
    PGOOD = 1'b1;
    wait_searches(1, "power-up");
  endtask

  // An exposure as the frame timing runs it: IDLE falls, then T_RST four clocks later,
  // the light with one strobe halfway, and the next reset a clock before IDLE returns.
  task automatic exposure(input int length, input real light);
    IDLE = 1'b0;
    clocks(4);
    T_RST = 1'b0;
    photo = light;
    clocks(length / 2);
    T_FBEN = !T_FBOFF;
    clocks(2);
    T_FBEN = 1'b0;
    clocks(length - length / 2 - 2);
    photo = 0.0;
    T_RST = 1'b1;
    clocks(1);
    IDLE = 1'b1;
  endtask

  task automatic check_code(input string what);
    if (!CAL_FAIL)
      check(distance(int'(CODE), column.best_code) <= 1,
            $sformatf("%s: CODE %0d, model's best code %0d", what, CODE, column.best_code));
  endtask

  task automatic end_case();
    clocks(5);
    check(!BUSY, "BUSY high at the end of the case");
    check(CAL_FAIL == expect_fail, $sformatf("CAL_FAIL %0d at the end of the case", CAL_FAIL));
    check_code("end of the case");
    $display("case = %s", case_name);
    $display("searches = %0d", finished);
    $display("aborted = %0d", aborted);
    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  endtask

  // SCENARIOS
  task automatic run_powerup();
    int order;
    power_up();
    check(finished == 1 && aborted == 0, "power-up: not one whole search");
    // A comparator offset moves the two passes apart in opposite directions.
    if ($value$plusargs("order=%d", order)) begin
      if (order > 0)
        check(PASS1_CODE >= PASS2_CODE, $sformatf("positive offset, passes %0d and %0d", PASS1_CODE, PASS2_CODE));
      else
        check(PASS1_CODE <= PASS2_CODE, $sformatf("negative offset, passes %0d and %0d", PASS1_CODE, PASS2_CODE));
    end
  endtask

  task automatic run_stuck();
    logic [3:0] code_good;
    power_up();
    code_good   = CODE;
    stuck       = 1'b1;
    expect_fail = 1'b1;
    drift(0);
    request();
    wait_searches(1, "stuck comparator");
    check(CAL_FAIL && CODE == code_good,
          $sformatf("stuck comparator: CAL_FAIL %0d, CODE %0d, kept code %0d", CAL_FAIL, CODE, code_good));
    stuck       = 1'b0;
    expect_fail = 1'b0;
    request();
    wait_searches(1, "comparator freed");
    check(!CAL_FAIL, "comparator freed: CAL_FAIL stays high");
    check_code("comparator freed");
  endtask

  task automatic run_request_exposure();
    int finished_before;
    power_up();
    finished_before = finished;
    IDLE = 1'b0;
    clocks(4);
    T_RST = 1'b0;
    photo = 0.5e-9;
    clocks(30);
    drift(0);
    request();
    clocks(10);
    check(dut.pending, "request during the exposure not pending");
    clocks(50);
    photo = 0.0;
    T_RST = 1'b1;
    clocks(1);
    check(finished == finished_before && !BUSY, "search ran during the exposure");
    IDLE = 1'b1;
    wait_searches(1, "request during the exposure");
    check(finished == finished_before + 1 && aborted == 0, "request during the exposure: not one whole search");
    check_code("request during the exposure");
  endtask

  // IDLE falls 0 to 5 clocks after the request, which covers the request first seen in
  // the last idle clock and the search started in it.
  task automatic run_request_last_idle();
    int started_in_gap;
    int finished_before;
    int aborts;
    power_up();
    started_in_gap = 0;
    for (int lead = 0; lead < 6; lead++) begin
      finished_before = finished;
      aborts = aborted;
      drift(lead % 2);
      request();
      clocks(lead);
      IDLE = 1'b0;
      clocks(4);
      T_RST = 1'b0;
      check(!BUSY && dut.pending, $sformatf("lead %0d: request not pending in the exposure", lead));
      if (aborted > aborts)
        started_in_gap++;
      photo = 0.3e-9;
      clocks(40);
      photo = 0.0;
      T_RST = 1'b1;
      clocks(1);
      check(finished == finished_before, $sformatf("lead %0d: search finished outside the idle gap", lead));
      IDLE = 1'b1;
      wait_searches(1, $sformatf("lead %0d", lead));
      check_code($sformatf("lead %0d", lead));
    end
    check(started_in_gap > 0 && started_in_gap < 6,
          $sformatf("last idle clock: %0d of 6 leads started a search before IDLE fell", started_in_gap));
  endtask

  // A second request during a search runs the search again once it ends.
  task automatic run_request_search();
    int finished_before;
    power_up();
    drift(0);
    request();
    wait_busy("first request");
    finished_before = finished;
    clocks(100);
    drift(1);
    request();
    wait_searches(2, "request during a search");
    check(finished == finished_before + 2, "request during a search: the search did not run again");
    check(gap_before <= 2, $sformatf("request during a search: the second search followed %0d clocks later",
                                     gap_before));
    check_code("request during a search");
  endtask

  // The frame timing leaves the idle reset mid-search, by IDLE or by T_RST, at a point in
  // pass 1, in pass 2 and in the check pair.
  task automatic run_abort(input bit by_t_rst);
    int points[3] = '{20, 160, 335};
    int finished_before;
    power_up();
    foreach (points[i]) begin
      drift(i % 2);
      request();
      wait_busy($sformatf("abort at %0d", points[i]));
      clocks(points[i]);
      finished_before = finished;
      if (by_t_rst)
        T_RST = 1'b0;
      else
        IDLE = 1'b0;
      clocks(1);
      check(!BUSY && dut.pending, $sformatf("abort at %0d: BUSY %0d, pending %0d", points[i], BUSY, dut.pending));
      if (!by_t_rst) begin
        clocks(3);
        T_RST = 1'b0;
      end
      photo = 0.3e-9;
      clocks(40);
      photo = 0.0;
      T_RST = 1'b1;
      clocks(1);
      IDLE = 1'b1;
      check(finished == finished_before, $sformatf("abort at %0d: search finished", points[i]));
      wait_searches(1, $sformatf("after the abort at %0d", points[i]));
      check_code($sformatf("after the abort at %0d", points[i]));
    end
  endtask

  // Gaps of half the search and of the search's own length are too short, since the
  // search starts a clock after IDLE rises; one clock more lets it finish.
  task automatic run_short_gap();
    int gaps[3];
    int finished_before;
    int aborts;
    gaps = '{search_clocks / 2, search_clocks, search_clocks + 1};
    power_up();
    exposure(40, 0.0);
    IDLE = 1'b0;
    clocks(4);
    T_RST = 1'b0;
    drift(0);
    request();
    clocks(20);
    T_RST = 1'b1;
    clocks(1);
    foreach (gaps[i]) begin
      finished_before = finished;
      aborts = aborted;
      IDLE = 1'b1;
      clocks(gaps[i]);
      IDLE = 1'b0;
      clocks(2);
      if (i < 2)
        check(finished == finished_before && aborted == aborts + 1 && dut.pending,
              $sformatf("gap of %0d clocks: search not aborted and pending", gaps[i]));
      else
        check(finished == finished_before + 1 && !dut.pending,
              $sformatf("gap of %0d clocks: search did not finish", gaps[i]));
      clocks(2);
      T_RST = 1'b0;
      clocks(30);
      T_RST = 1'b1;
      clocks(1);
    end
    IDLE = 1'b1;
    check_code("after the gaps");
  endtask

  // One T_RST pulse in pass-through; RST's width and FBEN's tail are returned.
  task automatic reset_pulse(input int length, output int rst_high, output int fben_tail);
    int rst_rise, rst_fall, fben_fall;
    rst_rise  = -1;
    rst_fall  = -1;
    fben_fall = -1;
    T_RST = 1'b1;
    for (int n = 0; n < length + 20; n++) begin
      clocks(1);
      if (n == length - 1)
        T_RST = 1'b0;
      if (RST && rst_rise < 0)
        rst_rise = n;
      if (!RST && rst_rise >= 0 && rst_fall < 0)
        rst_fall = n;
      if (!FBEN && rst_fall >= 0 && fben_fall < 0)
        fben_fall = n;
    end
    rst_high  = rst_fall - rst_rise;
    fben_tail = fben_fall - rst_fall;
  endtask

  task automatic run_fben_resets();
    int lengths[5] = '{1, 2, 3, 4, 10};
    int rst_high, fben_tail, expected;
    power_up();
    exposure(40, 0.2e-9);
    IDLE = 1'b0;
    clocks(4);
    T_RST = 1'b0;
    clocks(10);

    // Feedback-on resets of every length
    foreach (lengths[i]) begin
      reset_pulse(lengths[i], rst_high, fben_tail);
      expected = (lengths[i] > fb_settle) ? lengths[i] : fb_settle;
      check(rst_high == expected && fben_tail == 1,
            $sformatf("feedback-on T_RST of %0d clocks: RST high %0d, FBEN tail %0d", lengths[i], rst_high,
                      fben_tail));
      T_FBEN = 1'b1;
      clocks(2);
      T_FBEN = 1'b0;
      clocks(5);
    end

    // Change to feedback off inside a reset
    T_RST = 1'b1;
    clocks(6);
    check(FBEN && RST, "feedback-on reset without FBEN");
    T_FBOFF = 1'b1;
    clocks(1);
    check(FBOFF && !FBEN, "FBEN still on when FBOFF rose");
    clocks(4);
    T_RST = 1'b0;
    clocks(1);
    check(!RST && !FBEN, "reset stretched after the change to feedback off");
    clocks(5);

    // Feedback-off resets are not stretched and never force FBEN
    foreach (lengths[i]) begin
      reset_pulse(lengths[i], rst_high, fben_tail);
      check(rst_high == lengths[i] && fben_tail == 0,
            $sformatf("feedback-off T_RST of %0d clocks: RST high %0d, FBEN after RST %0d", lengths[i], rst_high,
                      fben_tail));
      clocks(5);
    end

    // Change to feedback on in the last clock of a reset
    T_RST = 1'b1;
    clocks(3);
    T_FBOFF = 1'b0;
    clocks(1);
    T_RST = 1'b0;
    clocks(1);
    check(RST && FBEN && !FBOFF, "change to feedback on in the last clock of a reset: reset not stretched");
    clocks(10);

    // A search in a feedback-off idle reset
    T_FBOFF = 1'b1;
    T_RST   = 1'b1;
    clocks(2);
    IDLE = 1'b1;
    drift(0);
    request();
    wait_searches(1, "search in a feedback-off idle reset");
    clocks(1);
    check(!FBEN && FBOFF, "FBEN left on after a search in a feedback-off idle reset");
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case=NAME given");
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "no +scenario=NAME given");
    if (!$value$plusargs("drift0=%s", drift_file[0]))
      drift_file[0] = "";
    if (!$value$plusargs("drift1=%s", drift_file[1]))
      drift_file[1] = "";
    if (!$value$plusargs("stuck_level=%d", stuck_level))
      stuck_level = 1'b0;

    case (scenario)
      "powerup":            run_powerup();
      "stuck":              run_stuck();
      "request_exposure":   run_request_exposure();
      "request_last_idle":  run_request_last_idle();
      "request_search":     run_request_search();
      "abort_idle":         run_abort(1'b0);
      "abort_t_rst":        run_abort(1'b1);
      "short_gap":          run_short_gap();
      "fben_resets":        run_fben_resets();
      default:              $fatal(1, "unknown scenario %s", scenario);
    endcase
    end_case();
  end

endmodule
