// Outputs of lofic_ctrl after a reset with unknown inputs, and after the first clock.
`timescale 1ns / 1ps

module tb_lofic_reset;

  logic       CLK, RST_N, PGOOD, CAL_REQ, IDLE, T_RST, T_TG, T_SG, T_SEL, T_FBEN, T_FBOFF, CMP;
  logic       RST, TG, SG, SEL, FBEN, FBOFF;
  logic [3:0] FE;
  logic       INJ5, INJ8, SA, SB, AZA, AZB, AZO, XFER, LATCH, BUSY;
  logic [3:0] CODE;
  logic       CAL_FAIL;
  logic [3:0] PASS1_CODE, PASS2_CODE;
  logic [32:0] outputs;

  lofic_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .PGOOD(PGOOD), .CAL_REQ(CAL_REQ), .IDLE(IDLE),
    .T_RST(T_RST), .T_TG(T_TG), .T_SG(T_SG), .T_SEL(T_SEL), .T_FBEN(T_FBEN),
    .T_FBOFF(T_FBOFF), .CMP(CMP),
    .RST(RST), .TG(TG), .SG(SG), .SEL(SEL), .FBEN(FBEN), .FBOFF(FBOFF), .FE(FE),
    .INJ5(INJ5), .INJ8(INJ8), .SA(SA), .SB(SB), .AZA(AZA), .AZB(AZB), .AZO(AZO), .XFER(XFER),
    .LATCH(LATCH), .BUSY(BUSY), .CODE(CODE), .CAL_FAIL(CAL_FAIL),
    .PASS1_CODE(PASS1_CODE), .PASS2_CODE(PASS2_CODE)
  );

  assign outputs = {RST, TG, SG, SEL, FBEN, FBOFF, FE, INJ5, INJ8, SA, SB, AZA, AZB, AZO, XFER, LATCH, BUSY,
                    CODE, CAL_FAIL, PASS1_CODE, PASS2_CODE};

  int unknown = 0;

  task automatic count(input string when);
    int n;
    n = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        n++;
    if (n > 0)
      $display("%s: %0d unknown output bits, %b", when, n, outputs);
    unknown += n;
  endtask

  initial begin
    {CLK, RST_N, PGOOD, CAL_REQ, IDLE, T_RST, T_TG, T_SG, T_SEL, T_FBEN, T_FBOFF, CMP} = 'x;
    #10;

    // Reset with every other input unknown
    RST_N = 1'b0;
    #10;
    count("reset, inputs unknown");
    repeat (3) begin
      CLK = 1'b0;
      #50 CLK = 1'b1;
      #50;
    end
    count("reset, clock edges, inputs unknown");

    // First clock edge with the inputs driven
    CLK     = 1'b0;
    PGOOD   = 1'b1;
    CAL_REQ = 1'b0;
    IDLE    = 1'b1;
    T_RST   = 1'b1;
    T_TG    = 1'b0;
    T_SG    = 1'b1;
    T_SEL   = 1'b1;
    T_FBEN  = 1'b0;
    T_FBOFF = 1'b0;
    CMP     = 1'b0;
    #20 RST_N = 1'b1;
    #30 CLK = 1'b1;
    #10;
    count("first clock edge, inputs driven");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
