`timescale 1ns / 1ns

module addqfe_tpseq #(
    parameter int PRECHARGE_CYCLES = 120,
    parameter int HOLD_CYCLES = 120,
    // the injector branch that fired relaxes with a time constant of up to 31 us (ss, -40 C), so
    // a strobe of the same polarity is refused for 6 of them after the release
    parameter int RELAX_CYCLES = 7400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [5:0] code_in,
    input  logic       pol_in,
    output logic [5:0] code,
    output logic       pol,
    output logic       pre,
    output logic       fire,
    output logic       sel,
    output logic       busy
);

  typedef enum logic [1:0] {
    IDLE,
    SELECT,
    PRECHARGE,
    STEP
  } state_t;

  localparam int COUNT_WIDTH = $clog2((PRECHARGE_CYCLES > HOLD_CYCLES ? PRECHARGE_CYCLES : HOLD_CYCLES) + 1);

  logic [2:0] strobe_sync;
  logic strobe_rise;
  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [$clog2(RELAX_CYCLES + 1)-1:0] relax_holes, relax_electrons;
  logic relaxing;

  // strobe synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_sync <= '0;
    else strobe_sync <= {strobe_sync[1:0], strobe};
  end

  assign strobe_rise = strobe_sync[1] & ~strobe_sync[2];
  assign relaxing = pol_in ? relax_electrons != 0 : relax_holes != 0;

  // relaxation lockout, one for each polarity
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      relax_holes <= '0;
      relax_electrons <= '0;
    end else begin
      if (state == STEP && count == 0 && !pol) relax_holes <= $bits(relax_holes)'(RELAX_CYCLES);
      else if (relax_holes != 0) relax_holes <= relax_holes - 1'b1;
      if (state == STEP && count == 0 && pol) relax_electrons <= $bits(relax_electrons)'(RELAX_CYCLES);
      else if (relax_electrons != 0) relax_electrons <= relax_electrons - 1'b1;
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      code  <= '0;
      pol   <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (strobe_rise && !relaxing) begin
          code  <= code_in;
          pol   <= pol_in;
          state <= SELECT;
        end
        SELECT: begin
          count <= COUNT_WIDTH'(PRECHARGE_CYCLES - 1);
          state <= PRECHARGE;
        end
        PRECHARGE:
        if (count == 0) begin
          count <= COUNT_WIDTH'(HOLD_CYCLES - 1);
          state <= STEP;
        end else begin
          count <= count - 1'b1;
        end
        STEP:
        if (count == 0) state <= IDLE;
        else count <= count - 1'b1;
        default: state <= IDLE;
      endcase
    end
  end

  // outputs from state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel  <= 1'b0;
      pre  <= 1'b0;
      fire <= 1'b0;
    end else begin
      sel  <= (state == IDLE && strobe_rise && !relaxing) || state == SELECT || state == PRECHARGE || (state == STEP && count != 0);
      pre  <= state == SELECT || state == PRECHARGE || (state == STEP && count != 0);
      fire <= (state == PRECHARGE && count == 0) || (state == STEP && count != 0);
    end
  end

  assign busy = state != IDLE || strobe_sync[1] || strobe_sync[2] || relaxing;

endmodule
