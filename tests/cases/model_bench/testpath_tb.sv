`timescale 1ns / 1ps

// positive reference step held in phase 2, OUTP then OUTN read on the pin for four cycles each
module model_testpath_tb;
  real INP = 1.2, INN = 1.2, VCMO = 1.2, VREF = 1.8;
  logic PHI1 = 1'b1, PHI2 = 1'b0, HOLD = 1'b0;
  logic [1:0] CFG = 2'b10, TSEL = 2'b00;
  real OUTP, OUTN, TOUT;

  anafold_model #(
`include "parameters.svh"
  ) dut (.*);

  initial begin
    #240.5;
    forever begin
      PHI1 = 1'b0;
      #5 PHI2 = 1'b1;
      #245 PHI2 = 1'b0;
      #5 PHI1 = 1'b1;
      #245;
    end
  end

  // the sequencer's outputs change on PHI2 rising edges
  initial begin
    repeat (4) @(posedge PHI2);
    HOLD = 1'b1;
    @(posedge PHI2);
    TSEL = 2'b01;
    repeat (4) @(posedge PHI2);
    $display("reading outp %.9e %.9e %.9e", TOUT, OUTP, OUTN);
    TSEL = 2'b10;
    repeat (4) @(posedge PHI2);
    $display("reading outn %.9e %.9e %.9e", TOUT, OUTP, OUTN);
    TSEL = 2'b00;
    HOLD = 1'b0;
    repeat (2) @(posedge PHI2);
    #200 $display("reading free %.9e %.9e %.9e", TOUT, OUTP, OUTN);
    $finish;
  end
endmodule
