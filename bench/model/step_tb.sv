`timescale 1ns / 1ps

// the settle bench's step at a gain of GAIN (1, 2 or 4): the inputs step from -FS to +FS, with
// VREF at VCMO + 1.2 V / GAIN as in bench/rig.inc; each edge at the half level of its 1 ns ramp
module model_step_tb #(
    parameter int GAIN = 2
);
  localparam real HALF = 0.6 / GAIN;
  real INP = 1.2 - HALF, INN = 1.2 + HALF, VCMO = 1.2, VREF = 1.2 + 1.2 / GAIN;
  logic PHI1 = 1'b1, PHI2 = 1'b0, HOLD = 1'b0, CDS = 1'b0;
  logic [1:0] CFG = 2'b00, TSEL = 2'b00;
  logic [1:0] MODE = GAIN == 4 ? 2'b01 : (GAIN == 1 ? 2'b10 : 2'b00);
  real OUTP, OUTN, TOUT;
  integer wave;

  anafold_model #(
`include "parameters.svh"
  ) dut (.GAIN(MODE), .*);

  initial begin
    if (GAIN != 1 && GAIN != 2 && GAIN != 4) begin
      $display("model_step_tb: no gain of %0d", GAIN);
      $fatal(1);
    end
    #240.5 PHI1 = 1'b0;
    #5 PHI2 = 1'b1;
    #54.5 INP = 1.2 + HALF;
    INN = 1.2 - HALF;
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
