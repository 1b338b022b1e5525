// Power-up calibration of the column model by the unchanged controller.
`timescale 1ns / 1ps

module tb_model_cal;

  localparam realtime CLOCK_PERIOD = 100ns;
  localparam realtime T_POR        = 2.25us;
  localparam realtime T_PGOOD      = 2.45us;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PGOOD = 1'b0;
  logic       CMP;
  logic       RST, TG, SG, SEL, FBEN, FBOFF;
  logic [3:0] FE;
  logic       INJ5, INJ8, SA, SB, AZA, AZB, AZO, XFER, LATCH, BUSY;
  logic [3:0] CODE;
  logic       CAL_FAIL;
  real        photo = 0.0;

  lofic_ctrl controller (
    .CLK(CLK), .RST_N(RST_N), .PGOOD(PGOOD), .CAL_REQ(1'b0), .IDLE(1'b1),
    .T_RST(1'b1), .T_TG(1'b0), .T_SG(1'b1), .T_SEL(1'b1), .T_FBEN(1'b0), .T_FBOFF(1'b0), .CMP(CMP),
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .BUSY(BUSY), .CODE(CODE), .CAL_FAIL(CAL_FAIL), .PASS1_CODE(), .PASS2_CODE()
  );

  lofic_column_model column (
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .PHOTO(photo), .CMP(CMP)
  );

  // CLOCK AND POWER-UP
  // The clock rises at 0 and every 100 ns; RST_N and PGOOD change 50 ns past an edge,
  // as the timing nets of the cal bench do.
  always begin
    CLK = 1'b1;
    #(CLOCK_PERIOD / 2);
    CLK = 1'b0;
    #(CLOCK_PERIOD / 2);
  end

  initial #T_POR RST_N = 1'b1;
  initial #T_PGOOD PGOOD = 1'b1;

  // SEARCH
  // The search must start and end within twice its own length after PGOOD.
  initial begin
    int  limit;
    int  clocks;
    bit  started;

    limit = 2 * controller.SEARCH_CLOCKS;
    wait (PGOOD);
    clocks  = 0;
    started = 1'b0;
    while (clocks < limit && !(started && !BUSY)) begin
      @(negedge CLK);
      clocks++;
      started |= BUSY;
    end
    if (!(started && !BUSY))
      $fatal(1, "the search did not end within %0d clocks of PGOOD", limit);

    $display("code = %0d", CODE);
    $display("cal_fail = %0d", CAL_FAIL);
    $display("best_code = %0d", column.best_code);
    $display("ratio_model = %.6f", column.ratio[CODE]);
    $finish;
  end

endmodule
