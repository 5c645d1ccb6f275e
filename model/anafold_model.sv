`timescale 1ns / 1ps

module anafold_model #(
    // OTA in the amplification phase
    parameter real GAIN_DB        = 75.262,
    parameter real GAIN_HIGH_DB   = 72.2083,      // OUTP at VCMO + SWING_V/2, OUTN at VCMO - SWING_V/2, CM loop closed
    parameter real GAIN_LOW_DB    = 72.2083,      // the reverse
    parameter real SWING_V        = 1.2,
    parameter real HOLD_HIGH_V    = 225.911e-6,   // static differential input about the offset that holds +SWING_V
    parameter real HOLD_LOW_V     = -225.911e-6,  // and -SWING_V
    parameter real GBW_HZ         = 49.5895e6,    // with LOAD_F on each output
    parameter real LOAD_F         = 3.61242e-12,  // each output of the open-loop run, Cf included
    parameter real SLEW_A         = 77.0027e-6,   // output current of one side at full input
    parameter real INPUT_OFFSET_V = 18.6433e-12,  // XP less XN that holds the output at zero

    // sampling network, each side: groups A, B and C of 0.25 pF units, their top plates on XP
    parameter real CS_F = 2.0041e-12,           // group C, which alone samples at a gain of two
    parameter real CF_F = 1.00219e-12,          // feedback at a gain of two: groups A and B, and the OTA's
                                                // own gate charge per output volt over the swing
    parameter real CP_F = 0.34668e-12,          // the rest of XP: OTA gate, switches, wiring
    parameter real CA_F = 0.751543e-12,         // group A, on the output in every gain
    parameter real CB_F = 0.250514e-12,         // group B

    // common-mode loop
    parameter real CM_FC1_HZ   = 3.77794e6,     // crossover in phase 1
    parameter real CM_FC2_HZ   = 6.75812e6,     // crossover in phase 2
    parameter real CM_OFFSET_V = 0.00118462,

    // switch phases, from the half level of a pin to that of the switch signal
    parameter real P1_RISE_NS  = 1.1219,
    parameter real P1_FALL_NS  = 1.7787,
    parameter real P2_RISE_NS  = 3.3197,
    parameter real P2_FALL_NS  = 1.8467,
    parameter real HOLD_ON_NS  = 1.311,         // HOLD rise to the end of phase 1
    parameter real HOLD_OFF_NS = 2.036,         // HOLD fall to the end of phase 2
    parameter real GAP_12_NS   = 6.518,         // least time from the end of phase 1 to phase 2
    parameter real GAP_21_NS   = 2.945,

    // test path
    parameter real R_MUX_OHM   = 114.19,
    parameter real R_HELD_OHM  = 4963.57,       // drop on an output per ampere drawn from it
    parameter real R_CROSS_OHM = 1994.59,       // drop on the other output
    parameter real C_PIN_F     = 20e-12,
    parameter real R_PIN_OHM   = 1e6,

    parameter real STEP_NS = 0.01
) (
    input  real        INP, INN, VCMO, VREF,
    input  logic       PHI1, PHI2, HOLD,
    // {CFG1, CFG0}: 00 INP/INN, 01 VCMO/VCMO, 10 VREF/VCMO, 11 VCMO/VREF on the sampling groups
    // of the P/N side in phase 1
    input  logic [1:0] CFG,
    input  logic [1:0] TSEL,  // 01 routes OUTP to TOUT, 10 routes OUTN, 00 and 11 leave TOUT open
    // {GAIN1, GAIN0}: 00 and 11 a gain of two, 01 four, 10 one; CDS stores the OTA offset in phase 1.
    // Left unconnected they give the specified stage, every mode pin low.
    input  logic [1:0] GAIN = 2'b00,
    input  logic       CDS = 1'b0,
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

  // The groups keep their top plates on XP in every mode and change roles only through their
  // bottom plates. The OTA's own gate charge per output volt stays in the feedback path.
  localparam real C_A = CA_F;
  localparam real C_B = CB_F;
  localparam real C_C = CS_F;
  localparam real C_OWN = CF_F - CA_F - CB_F;
  localparam real C_X = C_A + C_B + C_C + C_OWN + CP_F;  // all of XP, the same in every mode
  localparam real C_OUT = LOAD_F - CF_F;                 // each output's load less the feedback
  localparam real C_TOP = C_X - C_OWN + C_OUT;           // XP and OUTP joined, with CDS in phase 1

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

  // mode register, and the role of each group in that mode: in phase 1 a group samples the
  // CFG selection or is reset to VCMO, in phase 2 it is on the output of its side or on VCMO
  logic [1:0] gain_q = 2'b00;
  logic cds_q = 1'b0;
  logic sample_a, sample_b, sample_c, feed_a, feed_b, feed_c;

  // differential charges about VCMO: XP less XN, frozen when phase 1 ends, and OUTP less OUTN
  // with the bottom plates of the feedback groups on them, which only the OTA moves in phase 2;
  // with CDS, XP and OUTP joined in phase 1, which only the OTA moves
  real charge_x = 0.0, charge_out = 0.0, charge_top = 0.0;
  real plate_p, plate_n, selected, bottom_a, bottom_b, bottom_c, c_feed, c_det;
  real vx = 0.0, vod = 0.0, voc = 0.0, tout = 0.0;
  real outp_open, outn_open, load_p, load_n, path;

  initial begin
    OUTP = 0.0;
    OUTN = 0.0;
    TOUT = 0.0;
  end

  always #(STEP_NS) begin
    // the mode register starts with the pins, as an .ic sets it in the transistor benches
    if (!started) begin
      voc = VCMO + CM_OFFSET_V;
      gain_q = GAIN;
      cds_q = CDS === 1'b1;
      started = 1'b1;
    end

    // non-overlap made again after HOLD, as in control
    request1 = phi1_late && !hold_late;
    request2 = phi2_late || hold_late;
    if (phase1 && !request1) begin
      phase1 = 1'b0;
      phase1_end = $realtime;
    end
    // the mode register takes the pins when the phase-2 request falls (never while HOLD keeps
    // phase 2 on) and holds them through the next whole cycle
    if (phase2 && !request2) begin
      phase2 = 1'b0;
      phase2_end = $realtime;
      gain_q = GAIN;
      cds_q = CDS === 1'b1;
    end
    if (!phase1 && !phase2 && request1 && $realtime - phase2_end >= GAP_21_NS) begin
      phase1 = 1'b1;
      // with CDS the top plates join the outputs: the charge of XP and that of the output wiring
      // with the OTA's own charge, as phase 2 left them
      charge_top = charge_x + C_OUT * vod + C_OWN * (vod - vx);
    end
    if (!phase1 && !phase2 && request2 && $realtime - phase1_end >= GAP_12_NS) phase2 = 1'b1;

    // groups A, B, C:           sample in phase 1    on the output in phase 2
    case (gain_q)
      2'b01:   begin {sample_a, sample_b, sample_c} = 3'b111; {feed_a, feed_b, feed_c} = 3'b100; end  // 4
      2'b10:   begin {sample_a, sample_b, sample_c} = 3'b111; {feed_a, feed_b, feed_c} = 3'b111; end  // 1
      default: begin {sample_a, sample_b, sample_c} = 3'b001; {feed_a, feed_b, feed_c} = 3'b110; end  // 2
    endcase

    // CFG selection on the bottom plates of the P and N side in phase 1
    case (CFG)
      2'b00: begin plate_p = INP;  plate_n = INN;  end
      2'b10: begin plate_p = VREF; plate_n = VCMO; end
      2'b11: begin plate_p = VCMO; plate_n = VREF; end
      default: begin plate_p = VCMO; plate_n = VCMO; end
    endcase
    selected = plate_p - plate_n;

    // differential charge equations
    if (phase1) begin
      // bottom plates: the selection on a sampling group, VCMO on a reset one
      bottom_a = sample_a ? selected : 0.0;
      bottom_b = sample_b ? selected : 0.0;
      bottom_c = sample_c ? selected : 0.0;
      if (cds_q) begin
        // top plates on the outputs and the output short open: the OTA in unity feedback
        // drives XP to its offset
        vx = (charge_top + C_A * bottom_a + C_B * bottom_b + C_C * bottom_c) / C_TOP;
        charge_top = charge_top + 2.0 * ota_current(INPUT_OFFSET_V - vx - hold_input(vx)) * DT;
        vx = (charge_top + C_A * bottom_a + C_B * bottom_b + C_C * bottom_c) / C_TOP;
        vod = vx;
      end else begin
        // top plates on VCMO and the outputs shorted
        vx = 0.0;
        vod = 0.0;
      end
      // XP as phase 1 leaves it: each group over its bottom plate and the rest of XP; the OTA's
      // own charge is nil, XP and the output being level (both at VCMO, or joined with CDS)
      charge_x = C_A * (vx - bottom_a) + C_B * (vx - bottom_b) + C_C * (vx - bottom_c) + CP_F * vx;
      // the output as phase 2 finds it: its load and the bottom plates of the groups that phase 2
      // puts on it
      charge_out = C_OUT * vod + (feed_a ? C_A * (bottom_a - vx) : 0.0)
          + (feed_b ? C_B * (bottom_b - vx) : 0.0) + (feed_c ? C_C * (bottom_c - vx) : 0.0);
    end else if (phase2) begin
      // the groups on the output and the OTA's own charge couple XP to the output; the others,
      // on VCMO, and CP_F load XP alone
      c_feed = C_OWN + (feed_a ? C_A : 0.0) + (feed_b ? C_B : 0.0) + (feed_c ? C_C : 0.0);
      c_det = C_X * (C_OUT + c_feed) - c_feed * c_feed;
      vx = (charge_x * (C_OUT + c_feed) + c_feed * charge_out) / c_det;
      vod = (C_X * charge_out + c_feed * charge_x) / c_det;
      charge_out = charge_out + 2.0 * ota_current(INPUT_OFFSET_V - vx - hold_input(vod)) * DT;
      vx = (charge_x * (C_OUT + c_feed) + c_feed * charge_out) / c_det;
      vod = (C_X * charge_out + c_feed * charge_x) / c_det;
    end

    // first-order common-mode loop
    if (phase1) voc = voc + (VCMO + CM_OFFSET_V - voc) * CM_RATE1;
    else if (phase2) voc = voc + (VCMO + CM_OFFSET_V - voc) * CM_RATE2;

    // test path: held output resistance and mux gates into the pin; the decode in control turns
    // on one gate at 01 and 10 and neither at 00 and 11
    outp_open = voc + vod / 2.0;
    outn_open = voc - vod / 2.0;
    path = R_HELD_OHM + R_MUX_OHM;
    load_p = 0.0;
    load_n = 0.0;
    if (TSEL === 2'b01) load_p = (outp_open - tout) / path;
    else if (TSEL === 2'b10) load_n = (outn_open - tout) / path;
    load_p = limit(load_p, SLEW_A);
    load_n = limit(load_n, SLEW_A);
    tout = tout + (load_p + load_n - tout / R_PIN_OHM) * DT / C_PIN_F;

    OUTP = outp_open - R_HELD_OHM * load_p - R_CROSS_OHM * load_n;
    OUTN = outn_open - R_HELD_OHM * load_n - R_CROSS_OHM * load_p;
    TOUT = tout;
  end

endmodule
