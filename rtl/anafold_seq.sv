`timescale 1ns / 1ps

module anafold_seq #(
    parameter int SETTLE_CYCLES = 4,
    parameter int READ_CYCLES = 8
) (
    input  logic       PHI2,
    input  logic       RST_N,
    input  logic       TEST,
    output logic [1:0] CFG,
    output logic [1:0] TSEL,
    output logic       HOLD,
    output logic       DONE
);

  if (SETTLE_CYCLES < 1 || READ_CYCLES < 1) begin : counts_check
    $error("SETTLE_CYCLES and READ_CYCLES must be at least 1");
  end

  localparam int COUNT_WIDTH = $clog2((SETTLE_CYCLES > READ_CYCLES ? SETTLE_CYCLES : READ_CYCLES) + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    READ_OUTP,
    READ_OUTN,
    FINISHED
  } state_t;

  // RST_N or TEST low clears everything at once, with or without a clock
  logic clear_n;
  assign clear_n = RST_N & TEST;

  // test request synchroniser
  logic test_meta, test_sync;
  always_ff @(posedge PHI2 or negedge clear_n)
    if (!clear_n) {test_sync, test_meta} <= 2'b00;
    else {test_sync, test_meta} <= {test_meta, 1'b1};

  state_t state;
  logic [1:0] config_index;
  logic [COUNT_WIDTH-1:0] count;

  always_ff @(posedge PHI2 or negedge clear_n)
    if (!clear_n) begin
      state <= IDLE;
      config_index <= 2'd0;
      count <= '0;
    end else begin
      case (state)
        IDLE:
          if (test_sync) begin
            state <= SETTLE;
            config_index <= 2'd1;
            count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
          end
        SETTLE:
          if (count == 0) begin
            state <= READ_OUTP;
            count <= COUNT_WIDTH'(READ_CYCLES - 1);
          end else count <= count - 1'b1;
        READ_OUTP:
          if (count == 0) begin
            state <= READ_OUTN;
            count <= COUNT_WIDTH'(READ_CYCLES - 1);
          end else count <= count - 1'b1;
        READ_OUTN:
          if (count != 0) count <= count - 1'b1;
          else if (config_index == 2'd3) state <= FINISHED;
          else begin
            state <= SETTLE;
            config_index <= config_index + 1'b1;
            count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
          end
        FINISHED: ;
        default: state <= IDLE;
      endcase
    end

  // registered outputs, so no decode glitch reaches the level shifters
  always_ff @(posedge PHI2 or negedge clear_n)
    if (!clear_n) begin
      CFG <= 2'b00;
      TSEL <= 2'b00;
      HOLD <= 1'b0;
      DONE <= 1'b0;
    end else begin
      CFG <= 2'b00;
      TSEL <= 2'b00;
      HOLD <= 1'b0;
      DONE <= 1'b0;
      case (state)
        IDLE:
          if (test_sync) CFG <= 2'b01;
        SETTLE: begin
          CFG <= config_index;
          if (count == 0) begin
            HOLD <= 1'b1;
            TSEL <= 2'b01;
          end
        end
        READ_OUTP: begin
          CFG <= config_index;
          HOLD <= 1'b1;
          TSEL <= (count == 0) ? 2'b10 : 2'b01;
        end
        READ_OUTN: begin
          if (count != 0) begin
            CFG <= config_index;
            HOLD <= 1'b1;
            TSEL <= 2'b10;
          end else if (config_index == 2'd3) DONE <= 1'b1;
          else CFG <= config_index + 1'b1;
        end
        FINISHED: DONE <= 1'b1;
        default: ;
      endcase
    end

endmodule
