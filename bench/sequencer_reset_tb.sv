`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic PHI2 = 1'b0, RST_N = 1'bx, TEST = 1'bx;
  logic [1:0] CFG, TSEL;
  logic HOLD, DONE;
  logic [5:0] unknown = '0;

  anafold_seq sequencer (
      .PHI2,
      .RST_N,
      .TEST,
      .CFG,
      .TSEL,
      .HOLD,
      .DONE
  );

  // any output bit that is ever unknown once RST_N has been low is counted once
  task automatic sample();
    unknown |= {$isunknown(CFG[1]), $isunknown(CFG[0]), $isunknown(TSEL[1]),
                $isunknown(TSEL[0]), $isunknown(HOLD), $isunknown(DONE)};
  endtask

  // power-up: RST_N driven low with TEST still floating and no clock yet
  initial begin
    #1 RST_N = 1'b0;
    #10 sample();
    fork
      forever #250 PHI2 = ~PHI2;
      forever begin
        @(PHI2);
        #1 sample();
      end
    join_none
    #2000 sample();
    TEST = 1'b0;
    #1000 RST_N = 1'b1;
    #2000 TEST = 1'b1;
    #40000 TEST = 1'b0;
    #2000 sample();
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
