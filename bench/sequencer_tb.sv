`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SETTLE_CYCLES = 4;
  localparam int READ_CYCLES = 8;
  localparam real PERIOD = 500.0;
  localparam int WINDOW = SETTLE_CYCLES + 2 * READ_CYCLES;

  // a reading is the held output less about 0.5% for the 1 Mohm of the tester
  localparam real TOLERANCE = 0.02;
  // the readings agree to 1 uV with the model's default step of 0.01 ns, at a fifth of the time
  localparam real MODEL_STEP_NS = 0.05;

  logic PHI1 = 1'b0, PHI2 = 1'b0, RST_N = 1'bx, TEST = 1'bx;
  logic clock_on = 1'b1;
  logic [1:0] CFG, TSEL;
  logic HOLD, DONE;
  real OUTP, OUTN, TOUT;
  real vcmo = 1.2, vref = 1.8;

  // a second stage at a gain of four with CDS, whose tester holds VREF at VCMO + 1.2 V / 4
  real OUTP4, OUTN4, TOUT4;
  real vref4 = 1.5;

  int failures = 0;
  int checks = 0;

  anafold_seq sequencer (
      .PHI2,
      .RST_N,
      .TEST,
      .CFG,
      .TSEL,
      .HOLD,
      .DONE
  );

  anafold_model #(.STEP_NS(MODEL_STEP_NS)) stage (
      .INP(vcmo),
      .INN(vcmo),
      .VCMO(vcmo),
      .VREF(vref),
      .PHI1,
      .PHI2,
      .HOLD,
      .CFG,
      .TSEL,
      .GAIN(2'b00),
      .CDS(1'b0),
      .OUTP,
      .OUTN,
      .TOUT
  );

  anafold_model #(.STEP_NS(MODEL_STEP_NS)) stage_gain4 (
      .INP(vcmo),
      .INN(vcmo),
      .VCMO(vcmo),
      .VREF(vref4),
      .PHI1,
      .PHI2,
      .HOLD,
      .CFG,
      .TSEL,
      .GAIN(2'b01),
      .CDS(1'b1),
      .OUTP(OUTP4),
      .OUTN(OUTN4),
      .TOUT(TOUT4)
  );

  // two-phase clock as in the analog benches: PHI2 rises 245 ns into each 500 ns cycle
  always begin
    PHI1 = clock_on;
    #240 PHI1 = 1'b0;
    #5 PHI2 = clock_on;
    #245 PHI2 = 1'b0;
    #10;
  end

  // the plan's schedule, counted in PHI2 edges from the one that sets the first configuration
  int synchronised = 0;
  int step = -1;
  always @(posedge PHI2 or negedge RST_N or negedge TEST)
    if (RST_N !== 1'b1 || TEST !== 1'b1) begin
      synchronised = 0;
      step = -1;
    end else if (synchronised < 2) synchronised++;
    else step++;

  function automatic logic [5:0] scheduled();
    int configuration, cycle;
    if (step < 0) return 6'b0;
    configuration = step / WINDOW;
    cycle = step % WINDOW;
    if (configuration > 2) return 6'b000001;
    if (cycle < SETTLE_CYCLES) return {2'(configuration + 1), 4'b0000};
    if (cycle < SETTLE_CYCLES + READ_CYCLES) return {2'(configuration + 1), 2'b01, 2'b10};
    return {2'(configuration + 1), 2'b10, 2'b10};
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // the held output of a configuration at a gain with its VREF: VCMO, or VCMO plus or minus
  // half of gain * (VREF - VCMO)
  function automatic real expected(input int configuration, input bit outn, input real gain,
                                   input real reference);
    real half;
    half = gain * (reference - vcmo) / 2.0;
    case (configuration)
      1: return vcmo;
      2: return outn ? vcmo - half : vcmo + half;
      default: return outn ? vcmo + half : vcmo - half;
    endcase
  endfunction

  task automatic check_reading(input string name, input int configuration, input bit side,
                               input real reading, input real gain, input real reference);
    real level;
    level = expected(configuration, side, gain, reference);
    check((reading - level) < TOLERANCE && (level - reading) < TOLERANCE,
          $sformatf("%s: gain %0.0f configuration %0d %s reads %.4f V, expected %.4f V", name, gain,
                    configuration, side ? "OUTN" : "OUTP", reading, level));
  endtask

  task automatic check_cleared(input string when);
    check(CFG == 2'b00 && TSEL == 2'b00 && !HOLD && !DONE, {"outputs cleared ", when});
  endtask

  // the tester raises TEST between edges and reads on its own schedule: the third PHI2 edge
  // after TEST sets the first configuration, and each reading is taken 10 ns before its window
  // ends, clear of the PHI1 edge
  task automatic run_sequence(input string name);
    bit done_early = 1'b0;
    @(negedge PHI2);
    #100 TEST = 1'b1;
    repeat (3) @(posedge PHI2);
    for (int configuration = 1; configuration <= 3; configuration++) begin
      for (int side = 0; side < 2; side++) begin
        #(PERIOD * ((side == 0 ? SETTLE_CYCLES : 0) + READ_CYCLES) - 10.0);
        done_early |= DONE;
        check_reading(name, configuration, side, TOUT, 2.0, vref);
        check_reading(name, configuration, side, TOUT4, 4.0, vref4);
        #10.0;
      end
    end
    check(!done_early, {name, ": DONE low until the last window ends"});
    #2 check(DONE && CFG == 2'b00 && TSEL == 2'b00 && !HOLD, {name, ": DONE after the third configuration"});
    repeat (4) @(posedge PHI2);
    #2 check(DONE, {name, ": DONE held while TEST is high"});
  endtask

  // TSEL = 11 turns on neither multiplexer gate in control, so the pin floats: a third stage,
  // driven by the bench, held at +1.2 V with OUTP on its pin, then with both selects high
  logic open_hold = 1'b0;
  logic [1:0] open_tsel = 2'b00;
  real open_outp, open_outn, open_tout;

  anafold_model #(.STEP_NS(MODEL_STEP_NS)) open_stage (
      .INP(vcmo),
      .INN(vcmo),
      .VCMO(vcmo),
      .VREF(vref),
      .PHI1,
      .PHI2,
      .HOLD(open_hold),
      .CFG(2'b10),
      .TSEL(open_tsel),
      .GAIN(2'b00),
      .CDS(1'b0),
      .OUTP(open_outp),
      .OUTN(open_outn),
      .TOUT(open_tout)
  );

  initial begin
    real held, reading, floating;
    repeat (4) @(posedge PHI2);
    open_hold = 1'b1;
    @(posedge PHI2);
    #100 held = open_outp - open_outn;
    open_tsel = 2'b01;
    repeat (4) @(posedge PHI2);
    reading = open_tout;
    check_reading("TSEL 11 case", 2, 1'b0, reading, 2.0, vref);
    open_tsel = 2'b11;
    repeat (4) @(posedge PHI2);
    // 2 us on, the pin has only decayed through its own 1 Mohm and 20 pF
    floating = reading * $exp(-2000e-9 / (open_stage.R_PIN_OHM * open_stage.C_PIN_F));
    check(open_tout - floating < 1e-3 && floating - open_tout < 1e-3,
          $sformatf("TSEL 11: the pin reads %.4f V, floating from %.4f V it would read %.4f V",
                    open_tout, reading, floating));
    check(open_outp - open_outn - held < 1e-4 && held - (open_outp - open_outn) < 1e-4,
          $sformatf("TSEL 11: the held outputs are %.5f V apart, unloaded %.5f V",
                    open_outp - open_outn, held));
    open_tsel = 2'b00;
    open_hold = 1'b0;
  end

  // every output against the schedule, shortly after each PHI2 edge
  always @(posedge PHI2) begin
    #2;
    check({CFG, TSEL, HOLD, DONE} === scheduled(),
          $sformatf("CFG TSEL HOLD DONE %b %b %b %b, scheduled %b", CFG, TSEL, HOLD, DONE, scheduled()));
  end

  initial begin
    #1 {RST_N, TEST} = 2'b00;
    #1000 RST_N = 1'b1;

    // whole sequence, then TEST falls with the clock running
    run_sequence("first run");
    #100 TEST = 1'b0;
    #1 check_cleared("at once when TEST falls");
    repeat (3) @(posedge PHI2);
    #2 check_cleared("while TEST is low");

    // TEST falls in the middle of a reading, then the sequence starts again from the top
    @(negedge PHI2);
    #100 TEST = 1'b1;
    repeat (3 + WINDOW + SETTLE_CYCLES + 2) @(posedge PHI2);
    #100 check(HOLD && CFG == 2'b10, "second configuration held before TEST falls");
    TEST = 1'b0;
    #1 check_cleared("at once when TEST falls mid-run");
    repeat (2) @(posedge PHI2);
    run_sequence("run after TEST fell mid-run");
    #100 TEST = 1'b0;

    // RST_N low mid-run clears at once, and the sequence restarts once it is released
    @(negedge PHI2);
    #100 TEST = 1'b1;
    repeat (3 + SETTLE_CYCLES + 1) @(posedge PHI2);
    #100 RST_N = 1'b0;
    #1 check_cleared("at once when RST_N falls mid-run");
    repeat (2) @(posedge PHI2);
    #2 check_cleared("while RST_N is low");
    #100 RST_N = 1'b1;
    repeat (2) @(posedge PHI2);
    #2 check(CFG == 2'b00, "no configuration before the synchroniser passes TEST");
    @(posedge PHI2);
    #2 check(CFG == 2'b01 && !HOLD, "first configuration on the third edge after RST_N");
    #100 TEST = 1'b0;

    // a tester that stops the clock and then drops TEST leaves everything cleared
    @(negedge PHI2);
    #100 TEST = 1'b1;
    repeat (3 + SETTLE_CYCLES + 2) @(posedge PHI2);
    @(negedge PHI2);
    clock_on = 1'b0;
    #1000 check(HOLD && TSEL == 2'b01, "OUTP on the test pin when the clock stops");
    TEST = 1'b0;
    #1 check_cleared("at once when TEST falls with the clock stopped");
    #10000 check_cleared("with the clock stopped");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // limit by simulated time, so a hung sequence still ends and reports
  initial begin
    #400us $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
