`timescale 1ns / 1ps

// d_cosim maps scalar ports in order, so the buses are split here
module testmode_sequencer (
    input  logic PHI2,
    input  logic RST_N,
    input  logic TEST,
    output logic CFG0,
    output logic CFG1,
    output logic TSEL0,
    output logic TSEL1,
    output logic HOLD,
    output logic DONE
);

  anafold_seq #(
      .SETTLE_CYCLES(2),
      .READ_CYCLES(4)
  ) sequencer (
      .PHI2,
      .RST_N,
      .TEST,
      .CFG({CFG1, CFG0}),
      .TSEL({TSEL1, TSEL0}),
      .HOLD,
      .DONE
  );

endmodule
