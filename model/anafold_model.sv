`timescale 1ns / 1ps

module anafold_model #(
    // OTA in the amplification phase
    parameter real GAIN_DB      = 75.9279,
    parameter real GAIN_HIGH_DB = 73.7455,      // OUTP at VCMO + SWING_V/2, OUTN at VCMO - SWING_V/2
    parameter real GAIN_LOW_DB  = 73.7419,      // the reverse
    parameter real SWING_V      = 1.2,
    parameter real HOLD_HIGH_V  = 206.208e-6,   // static differential input that holds +SWING_V
    parameter real HOLD_LOW_V   = -206.208e-6,  // and -SWING_V
    parameter real GBW_HZ       = 42.3419e6,    // with LOAD_F on each output
    parameter real LOAD_F       = 3.53989e-12,  // each output of the open-loop run, Cf included
    parameter real SLEW_A       = 59.2577e-6,   // output current of one side at full input

    // sampling network, each side
    parameter real CS_F = 1.99907e-12,
    parameter real CF_F = 0.99967e-12,          // Cf and the OTA's own gate charge, per output volt over the swing
    parameter real CP_F = 0.333748e-12,         // the rest of XP: OTA gate, switches, wiring

    // common-mode loop
    parameter real CM_FC1_HZ   = 3.33018e6,     // crossover in phase 1
    parameter real CM_FC2_HZ   = 5.91975e6,     // crossover in phase 2
    parameter real CM_OFFSET_V = 1.07941e-3,

    // switch phases, from the half level of a pin to that of the switch signal
    parameter real P1_RISE_NS  = 1.153,
    parameter real P1_FALL_NS  = 1.8468,
    parameter real P2_RISE_NS  = 3.247,
    parameter real P2_FALL_NS  = 1.9274,
    parameter real HOLD_ON_NS  = 1.381,         // HOLD rise to the end of phase 1
    parameter real HOLD_OFF_NS = 2.127,         // HOLD fall to the end of phase 2
    parameter real GAP_12_NS   = 6.378,         // least time from the end of phase 1 to phase 2
    parameter real GAP_21_NS   = 2.958,

    // test path
    parameter real R_MUX_OHM   = 114.19,
    parameter real R_HELD_OHM  = 5755.64,       // drop on an output per ampere drawn from it
    parameter real R_CROSS_OHM = 2217.89,       // drop on the other output
    parameter real C_PIN_F     = 20e-12,
    parameter real R_PIN_OHM   = 1e6,

    parameter real STEP_NS = 0.01
) (
    input  real        INP, INN, VCMO, VREF,
    input  logic       PHI1, PHI2, HOLD,
    input  logic [1:0] CFG,   // {CFG1, CFG0}: 00 INP/INN, 01 VCMO/VCMO, 10 VREF/VCMO, 11 VCMO/VREF on CsP/CsN in phase 1
    input  logic [1:0] TSEL,  // TSEL[0] routes OUTP to TOUT, TSEL[1] routes OUTN
    output real        OUTP, OUTN, TOUT
);

  localparam real PI = 3.141592653589793;
  localparam real DT = STEP_NS * 1e-9;

  // OTA gain against the differential output v:
  //   1/A(v) = 1/A0 + K1 v + K2 v^2 + K3 v^3 + K4 v^4
  // meets the small-signal gains at 0 and +-SWING_V and the static inputs at +-SWING_V, and
  //   hold(v) = v/A0 + K1 v^2/2 + K2 v^3/3 + K3 v^4/4 + K4 v^5/5
  // is the input that holds v
  localparam real A0 = 10.0 ** (GAIN_DB / 20.0);
  localparam real A_HIGH = 10.0 ** (GAIN_HIGH_DB / 20.0);
  localparam real A_LOW = 10.0 ** (GAIN_LOW_DB / 20.0);
  localparam real S = SWING_V;
  localparam real GAIN_SPLIT = 1.0 / A_HIGH - 1.0 / A_LOW;
  localparam real GAIN_BOW = (1.0 / A_HIGH + 1.0 / A_LOW) / 2.0 - 1.0 / A0;
  localparam real HOLD_SPLIT = HOLD_HIGH_V + HOLD_LOW_V;
  localparam real HOLD_BOW = (HOLD_HIGH_V - HOLD_LOW_V) / 2.0 - S / A0;
  localparam real K3 = (S * GAIN_SPLIT - 2.0 * HOLD_SPLIT) / (S ** 4);
  localparam real K1 = GAIN_SPLIT / (2.0 * S) - K3 * S * S;
  localparam real K4 = (5.0 * GAIN_BOW - 15.0 * HOLD_BOW / S) / (2.0 * S ** 4);
  localparam real K2 = (GAIN_BOW - K4 * S ** 4) / (S * S);
  localparam real GM = 2.0 * PI * GBW_HZ * LOAD_F;

  // input node and output node of each side in phase 2, coupled by Cf
  localparam real C_X = CS_F + CF_F + CP_F;
  localparam real C_OUT = LOAD_F - CF_F;
  localparam real C_DET = C_X * (C_OUT + CF_F) - CF_F * CF_F;

  localparam real CM_RATE1 = 2.0 * PI * CM_FC1_HZ * DT;
  localparam real CM_RATE2 = 2.0 * PI * CM_FC2_HZ * DT;

  function automatic real hold_input(input real v);
    return v / A0 + K1 * v ** 2 / 2.0 + K2 * v ** 3 / 3.0 + K3 * v ** 4 / 4.0 + K4 * v ** 5 / 5.0;
  endfunction

  // one side's output current; GM/2 per volt of differential input at small signal
  function automatic real ota_current(input real drive);
    return SLEW_A * $tanh(GM * drive / (2.0 * SLEW_A));
  endfunction

  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : (value < -bound ? -bound : value);
  endfunction

  // phase requests after the level shifters and control
  logic phi1_late, phi2_late, hold_late;
  assign #(P1_RISE_NS, P1_FALL_NS) phi1_late = PHI1 === 1'b1;
  assign #(P2_RISE_NS, P2_FALL_NS) phi2_late = PHI2 === 1'b1;
  assign #(HOLD_ON_NS, HOLD_OFF_NS) hold_late = HOLD === 1'b1;

  logic phase1 = 1'b0, phase2 = 1'b0, started = 1'b0;
  logic request1, request2;
  real phase1_end = -1e9, phase2_end = -1e9;

  // differential charges about VCMO: XP less XN, frozen when phase 1 ends, and OUTP less OUTN
  // with the plates of Cf on them, which only the OTA moves in phase 2
  real charge_x = 0.0, charge_out = 0.0;
  real plate_p, plate_n;
  real vx = 0.0, vod = 0.0, voc = 0.0, tout = 0.0;
  real outp_open, outn_open, load_p, load_n, path, det;

  initial begin
    OUTP = 0.0;
    OUTN = 0.0;
    TOUT = 0.0;
  end

  always #(STEP_NS) begin
    if (!started) begin
      voc = VCMO + CM_OFFSET_V;
      started = 1'b1;
    end

    // non-overlap made again after HOLD, as in control
    request1 = phi1_late && !hold_late;
    request2 = phi2_late || hold_late;
    if (phase1 && !request1) begin
      phase1 = 1'b0;
      phase1_end = $realtime;
    end
    if (phase2 && !request2) begin
      phase2 = 1'b0;
      phase2_end = $realtime;
    end
    if (!phase1 && !phase2 && request1 && $realtime - phase2_end >= GAP_21_NS) phase1 = 1'b1;
    if (!phase1 && !phase2 && request2 && $realtime - phase1_end >= GAP_12_NS) phase2 = 1'b1;

    // bottom plates of CsP and CsN in phase 1
    case (CFG)
      2'b00: begin plate_p = INP;  plate_n = INN;  end
      2'b10: begin plate_p = VREF; plate_n = VCMO; end
      2'b11: begin plate_p = VCMO; plate_n = VREF; end
      default: begin plate_p = VCMO; plate_n = VCMO; end
    endcase

    // differential charge equations
    if (phase1) begin
      charge_x = -CS_F * (plate_p - plate_n);
      charge_out = 0.0;
      vod = 0.0;
    end else if (phase2) begin
      vx = (charge_x * (C_OUT + CF_F) + CF_F * charge_out) / C_DET;
      vod = (C_X * charge_out + CF_F * charge_x) / C_DET;
      charge_out = charge_out + 2.0 * ota_current(-vx - hold_input(vod)) * DT;
      vod = (C_X * charge_out + CF_F * charge_x) / C_DET;
    end

    // first-order common-mode loop
    if (phase1) voc = voc + (VCMO + CM_OFFSET_V - voc) * CM_RATE1;
    else if (phase2) voc = voc + (VCMO + CM_OFFSET_V - voc) * CM_RATE2;

    // test path: held output resistance and mux gates into the pin
    outp_open = voc + vod / 2.0;
    outn_open = voc - vod / 2.0;
    path = R_HELD_OHM + R_MUX_OHM;
    load_p = 0.0;
    load_n = 0.0;
    if (TSEL === 2'b01) load_p = (outp_open - tout) / path;
    else if (TSEL === 2'b10) load_n = (outn_open - tout) / path;
    else if (TSEL === 2'b11) begin
      det = path * path - R_CROSS_OHM * R_CROSS_OHM;
      load_p = (path * (outp_open - tout) - R_CROSS_OHM * (outn_open - tout)) / det;
      load_n = (path * (outn_open - tout) - R_CROSS_OHM * (outp_open - tout)) / det;
    end
    load_p = limit(load_p, SLEW_A);
    load_n = limit(load_n, SLEW_A);
    tout = tout + (load_p + load_n - tout / R_PIN_OHM) * DT / C_PIN_F;

    OUTP = outp_open - R_HELD_OHM * load_p - R_CROSS_OHM * load_n;
    OUTN = outn_open - R_HELD_OHM * load_n - R_CROSS_OHM * load_p;
    TOUT = tout;
  end

endmodule
