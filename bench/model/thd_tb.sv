`timescale 1ns / 1ps

// full-scale 100 kHz sine at 2 MS/s, vod read 200 ns into each phase 2
module model_thd_tb #(
    parameter int WARMUP = 10,
    parameter int SAMPLES = 80
);
  localparam real PI = 3.141592653589793;
  real INP = 1.2, INN = 1.2, VCMO = 1.2, VREF = 1.8;
  logic PHI1 = 1'b1, PHI2 = 1'b0, HOLD = 1'b0, CDS = 1'b0;
  logic [1:0] CFG = 2'b00, TSEL = 2'b00, GAIN = 2'b00;
  real OUTP, OUTN, TOUT;
  real phase;

  anafold_model #(
`include "parameters.svh"
  ) dut (.*);

  always #0.01 begin
    phase = 2.0 * PI * 1e5 * $realtime * 1e-9;
    INP = 1.2 + 0.3 * $sin(phase);
    INN = 1.2 - 0.3 * $sin(phase);
  end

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
    for (int cycle = 0; cycle < WARMUP + SAMPLES; cycle++) begin
      @(posedge PHI2);
      #200;
      if (cycle >= WARMUP) $display("sample %0d %.9e", cycle - WARMUP, OUTP - OUTN);
    end
    $finish;
  end
endmodule
