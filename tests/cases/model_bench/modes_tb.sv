`timescale 1ns / 1ps

// the stage clocked at 2 MS/s with a fixed differential input VID, read 200 ns into each phase 2;
// GAIN_PINS and CDS_PIN change to NEXT_GAIN and NEXT_CDS 100 ns into the phase 2 of sample CHANGE
module model_modes_tb #(
    parameter int GAIN_PINS = 0,
    parameter int CDS_PIN = 0,
    parameter int NEXT_GAIN = 0,
    parameter int NEXT_CDS = 0,
    parameter int CHANGE = -1,
    parameter int CFG_PINS = 0,
    parameter real VID = 0.0,
    parameter real VREF_V = 1.8,
    parameter int SAMPLES = 4
);
  real INP = 1.2 + VID / 2.0, INN = 1.2 - VID / 2.0, VCMO = 1.2, VREF = VREF_V;
  logic PHI1 = 1'b1, PHI2 = 1'b0, HOLD = 1'b0;
  logic CDS = CDS_PIN[0];
  logic [1:0] CFG = CFG_PINS[1:0], TSEL = 2'b00, GAIN = GAIN_PINS[1:0];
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

  initial begin
    for (int cycle = 0; cycle < SAMPLES; cycle++) begin
      @(posedge PHI2);
      #100;
      if (cycle == CHANGE) begin
        GAIN = NEXT_GAIN[1:0];
        CDS = NEXT_CDS[0];
      end
      #100 $display("sample %0d %.9e", cycle, OUTP - OUTN);
    end
    $finish;
  end
endmodule
