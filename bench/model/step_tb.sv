`timescale 1ns / 1ps

// the settle bench's step, each edge at the half level of its 1 ns ramp
module model_step_tb;
  real INP = 0.9, INN = 1.5, VCMO = 1.2, VREF = 1.8;
  logic PHI1 = 1'b1, PHI2 = 1'b0, HOLD = 1'b0;
  logic [1:0] CFG = 2'b00, TSEL = 2'b00;
  real OUTP, OUTN, TOUT;
  integer wave;

  anafold_model #(
`include "parameters.svh"
  ) dut (.*);

  initial begin
    #240.5 PHI1 = 1'b0;
    #5 PHI2 = 1'b1;
    #54.5 INP = 1.5;
    INN = 0.9;
    #190.5 PHI2 = 1'b0;
    #5 PHI1 = 1'b1;
    #245 PHI1 = 1'b0;
    #5 PHI2 = 1'b1;
  end

  // samples fall between the model's steps
  initial begin
    wave = $fopen("model_step.dat", "w");
    $fdisplay(wave, "time vod voc phi2");
    #0.005;
    repeat (9600) begin
      $fdisplay(wave, "%.6e %.9e %.9e %0d", $realtime * 1e-9, OUTP - OUTN, (OUTP + OUTN) / 2.0, PHI2);
      #0.1;
    end
    $fclose(wave);
    $finish;
  end
endmodule
