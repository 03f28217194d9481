`timescale 1ns / 100ps

module tpseq_reset;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic strobe = 1'bx;
  logic [5:0] code_in = 'x;
  logic pol_in = 1'bx;
  logic [5:0] code;
  logic pol, pre, fire, sel, busy;

  // an output bit that is ever unknown counts once in reset and once after it
  logic [10:0] unknown_in_reset = '0;
  logic [10:0] unknown_after = '0;
  int checks = 0;
  int sequences = 0;
  logic last_sel = 1'b0;
  bit clock_running = 1'b0;

  addqfe_tpseq dut (.*);

  always #12.5 if (clock_running) clk = ~clk;

  function automatic logic [10:0] unknown_bits();
    logic [10:0] outputs = {code, pol, pre, fire, sel, busy};
    logic [10:0] bits;
    foreach (outputs[i]) bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    return bits;
  endfunction

  task automatic check_in_reset();
    unknown_in_reset |= unknown_bits();
    checks++;
  endtask

  task automatic check_after();
    unknown_after |= unknown_bits();
    checks++;
    if (sel === 1'b1 && last_sel === 1'b0) sequences++;
    last_sel = sel;
  endtask

  task automatic strobe_with(input logic polarity, input logic [5:0] value);
    @(negedge clk);
    code_in = value;
    pol_in = polarity;
    strobe = 1'b1;
    repeat (3) @(negedge clk);
    strobe = 1'b0;
  endtask

  initial begin
    // reset from power-up, with the clock unknown too; rst_n starts unknown because a variable
    // declared low gives no falling edge, and the asynchronous reset would never act
    #1 rst_n = 1'b0;
    #1;
    repeat (10) begin
      check_in_reset();
      #7;
    end

    // reset with the clock running and the other inputs unknown
    clk = 1'b0;
    clock_running = 1'b1;
    repeat (20) begin
      @(negedge clk);
      check_in_reset();
    end

    // known inputs, release between clock edges
    strobe = 1'b0;
    code_in = 6'd40;
    pol_in = 1'b1;
    @(negedge clk);
    #3 rst_n = 1'b1;
    fork
      begin
        strobe_with(1'b1, 6'd40);
        repeat (260) @(negedge clk);
        strobe_with(1'b0, 6'd63);
        repeat (260) @(negedge clk);
        strobe_with(1'b1, 6'd1);
        repeat (40) @(negedge clk);
      end
      repeat (600) begin
        @(negedge clk);
        check_after();
      end
    join

    // the part with known inputs is void unless both strobes started a sequence
    if (sequences < 2) $fatal(1, "%0d sequences after the release, expected 2", sequences);
    $display("checks = %0d", checks);
    $display("unknown in reset (code5..0 pol pre fire sel busy) = %b", unknown_in_reset);
    $display("unknown after release (code5..0 pol pre fire sel busy) = %b", unknown_after);
    $display("reset_unknowns = %0d", $countones(unknown_in_reset) + $countones(unknown_after));
    $finish;
  end

endmodule
