`timescale 1ns / 100ps

// RELAX_OVERRIDE of 0 leaves the sequencer's own lockout, which must be 7,400 cycles (185 us)
module tpseq_check #(
    parameter int RELAX_OVERRIDE = 0,
    parameter int SEED = 1,
    parameter int OPERATIONS = 400,
    parameter NAME = "bench"
);

  localparam int RELAX_CYCLES = RELAX_OVERRIDE > 0 ? RELAX_OVERRIDE : 7400;
  localparam int PRECHARGE = 120;
  localparam int HOLD = 120;
  localparam int RELEASE_PHASE = 1 + PRECHARGE + HOLD;
  localparam int MESSAGES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic strobe = 1'b0;
  logic [5:0] code_in = '0;
  logic pol_in = 1'b0;
  logic [5:0] code;
  logic pol, pre, fire, sel, busy;

  int failures = 0;
  bit done = 1'b0;
  int seed = SEED;
  longint cycle = 0;

  generate
    if (RELAX_OVERRIDE > 0) begin : shortened
      addqfe_tpseq #(.RELAX_CYCLES(RELAX_OVERRIDE)) dut (.*);
    end else begin : product
      addqfe_tpseq dut (.*);
    end
  endgenerate

  // 40 MHz; every input moves between clock edges, never on one
  always #12.5 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic fail(input string what);
    failures++;
    if (failures <= MESSAGES) $display("%s: cycle %0d: %s", NAME, cycle, what);
  endtask

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // reference model
  logic ref_meta, ref_sync, ref_last;
  int phase;
  logic [5:0] ref_code;
  logic ref_pol;
  bit ref_latched;
  int lockout[2];
  int last_lockout[2];
  bit latched_now;

  // coverage
  int accepted[2];
  int refused_lockout[2];
  int taken_other;
  int refused_last_cycle;
  int taken_first_cycle;
  int ignored_busy;
  int short_caught;
  int short_missed;
  int reset_precharge;
  int reset_hold;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_meta <= 1'b0;
      ref_sync <= 1'b0;
      ref_last <= 1'b0;
      phase <= -1;
      ref_latched <= 1'b0;
      lockout[0] <= 0;
      lockout[1] <= 0;
      last_lockout[0] <= 0;
      last_lockout[1] <= 0;
      latched_now <= 1'b0;
    end else begin
      int next_lockout[2];
      next_lockout[0] = lockout[0] > 0 ? lockout[0] - 1 : 0;
      next_lockout[1] = lockout[1] > 0 ? lockout[1] - 1 : 0;
      latched_now <= 1'b0;

      if (phase < 0) begin
        if (ref_sync && !ref_last) begin
          if (lockout[pol_in] == 0) begin
            phase <= 0;
            ref_code <= code_in;
            ref_pol <= pol_in;
            ref_latched <= 1'b1;
            latched_now <= 1'b1;
            accepted[pol_in]++;
            if (lockout[!pol_in] != 0) taken_other++;
            if (last_lockout[pol_in] == 1) taken_first_cycle++;
          end else begin
            refused_lockout[pol_in]++;
            if (lockout[pol_in] == 1) refused_last_cycle++;
          end
        end
      end else begin
        if (ref_sync && !ref_last) ignored_busy++;
        if (phase + 1 == RELEASE_PHASE) begin
          phase <= -1;
          next_lockout[ref_pol] = RELAX_CYCLES;
        end else begin
          phase <= phase + 1;
        end
      end

      last_lockout[0] <= lockout[0];
      last_lockout[1] <= lockout[1];
      lockout[0] <= next_lockout[0];
      lockout[1] <= next_lockout[1];
      ref_meta <= strobe;
      ref_sync <= ref_meta;
      ref_last <= ref_sync;
    end
  end

  // comparison at the falling edge, away from every input change
  logic last_sel = 1'b0, last_pre = 1'b0, last_fire = 1'b0;
  logic [5:0] last_code;
  logic last_pol;
  bit last_valid = 1'b0;
  int precharge_length = 0;
  int hold_length = 0;

  // a reset pulse can fall between two comparisons, so each pulse is checked at its release
  bit reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge rst_n) begin
    if (sel !== 1'b0 || pre !== 1'b0 || fire !== 1'b0 || busy !== 1'b0) fail("outputs high at the release of a reset");
  end

  always @(negedge clk) begin
    bit must_busy, may_busy;
    if (!rst_n || reset_seen) begin
      if (sel !== 1'b0 || pre !== 1'b0 || fire !== 1'b0) fail("sel, pre or fire high in reset");
      if (busy !== 1'b0) fail("busy high in reset");
      last_valid = 1'b0;
      precharge_length = 0;
      hold_length = 0;
      reset_seen = !rst_n;
    end else begin
      // against the reference model
      if (sel !== (phase >= 0 && phase < RELEASE_PHASE)) fail($sformatf("sel %b, phase %0d", sel, phase));
      if (pre !== (phase >= 1 && phase < RELEASE_PHASE)) fail($sformatf("pre %b, phase %0d", pre, phase));
      if (fire !== (phase >= 1 + PRECHARGE && phase < RELEASE_PHASE)) fail($sformatf("fire %b, phase %0d", fire, phase));
      if (ref_latched && (code !== ref_code || pol !== ref_pol))
        fail($sformatf("latched code %0d pol %b, expected code %0d pol %b", code, pol, ref_code, ref_pol));

      must_busy = phase >= 0 || (ref_sync && !ref_last) || lockout[pol_in] != 0;
      may_busy = must_busy || ref_sync || ref_last;
      if (must_busy && busy !== 1'b1) fail($sformatf("busy low, phase %0d, lockout %0d", phase, lockout[pol_in]));
      if (!may_busy && busy !== 1'b0) fail("busy high with the sequencer idle");

      // injector truth table and sequence order, from the outputs alone
      if ((pre || fire) && !sel) fail("pre or fire without sel");
      if (last_valid) begin
        if (pre && !last_pre && !last_sel) fail("pre rose without sel ahead of it");
        if (pre && !last_pre && fire) fail("pre and fire rose together");
        if (fire && !last_fire && precharge_length != PRECHARGE)
          fail($sformatf("precharge lasted %0d cycles", precharge_length));
        if (!sel && last_sel && hold_length != HOLD) fail($sformatf("hold lasted %0d cycles", hold_length));
        if (!sel && last_sel && (last_pre !== 1'b1 || last_fire !== 1'b1)) fail("sel fell before pre and fire");
        if (sel && last_sel && ((last_pre && !pre) || (last_fire && !fire))) fail("pre or fire fell before sel");
        if ((code !== last_code || pol !== last_pol) && !latched_now) fail("code or pol changed outside a latch");
        if (latched_now && !(sel && !last_sel)) fail("code latched without sel rising");
        if (sel && busy !== 1'b1) fail("busy low during a sequence");
      end

      if (pre && !fire) precharge_length++;
      else precharge_length = 0;
      if (fire) hold_length++;
      else if (!sel) hold_length = 0;

      last_valid = 1'b1;
    end
    last_sel = sel;
    last_pre = pre;
    last_fire = fire;
    last_code = code;
    last_pol = pol;
  end

  // stimulus
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #(pick(1, 24));
  endtask

  task automatic random_inputs();
    code_in = 6'(pick(0, 63));
    pol_in = 1'(pick(0, 1));
  endtask

  task automatic pulse(input int cycles);
    strobe = 1'b1;
    // code and pol often move while the strobe is still in the synchroniser
    if (pick(0, 3) == 0) begin
      wait_cycles(pick(0, 3));
      random_inputs();
    end
    wait_cycles(cycles);
    strobe = 1'b0;
  endtask

  // a pulse shorter than a clock, which the first stage may or may not see; the extra 0.2 ns
  // keeps its falling edge off every clock edge
  task automatic short_pulse();
    int offset = pick(1, 24);
    int width = pick(1, 20);
    @(posedge clk);
    #(offset);
    random_inputs();
    strobe = 1'b1;
    #(width + 0.2);
    strobe = 1'b0;
    if (offset + width >= 25) short_caught++;
    else short_missed++;
  endtask

  task automatic wait_not_busy(input bit polarity);
    int count = 0;
    pol_in = polarity;
    // busy follows pol_in through logic, so let it settle first
    #0.1;
    while (busy && count < 2 * RELAX_CYCLES + 4 * RELEASE_PHASE) begin
      wait_cycles(1);
      count++;
    end
    if (busy) fail("busy did not fall within the wait limit");
  endtask

  task automatic wait_release();
    int count = 0;
    while (!sel && count < 8) begin
      @(posedge clk);
      count++;
    end
    if (!sel) fail("strobe with busy low was not taken");
    while (sel && count < 2 * RELEASE_PHASE) begin
      @(posedge clk);
      count++;
    end
    if (sel) fail("no release within the wait limit");
  endtask

  // one full sequence of the given polarity, returning at the first edge after its release
  task automatic sequence_of(input bit polarity);
    wait_not_busy(polarity);
    code_in = 6'(pick(0, 63));
    strobe = 1'b1;
    wait_cycles(2);
    strobe = 1'b0;
    wait_release();
  endtask

  // a strobe of the same polarity whose rise is decided RELAX_CYCLES + offset + 1 cycles after
  // the release, so offset 0 meets the first free cycle and -1 the last refused one
  task automatic strobe_at_lockout_end(input int offset);
    bit polarity = 1'(pick(0, 1));
    sequence_of(polarity);
    wait_cycles(RELAX_CYCLES + offset - 3);
    code_in = 6'(pick(0, 63));
    pol_in = polarity;
    strobe = 1'b1;
    wait_cycles(2);
    strobe = 1'b0;
  endtask

  task automatic other_after_release();
    bit polarity = 1'(pick(0, 1));
    sequence_of(polarity);
    wait_cycles(pick(0, 8));
    code_in = 6'(pick(0, 63));
    pol_in = !polarity;
    strobe = 1'b1;
    wait_cycles(3);
    strobe = 1'b0;
  endtask

  task automatic reset_during_sequence();
    int delay = pick(0, RELEASE_PHASE + 2);
    wait_not_busy(1'(pick(0, 1)));
    code_in = 6'(pick(0, 63));
    pulse(pick(1, 3));
    wait_cycles(delay);
    if (pre && !fire) reset_precharge++;
    if (fire) reset_hold++;
    rst_n = 1'b0;
    #(pick(1, 40));
    wait_cycles(pick(0, 2));
    rst_n = 1'b1;
  endtask

  task automatic operation();
    case (pick(0, 11))
      0, 1: begin
        random_inputs();
        pulse(pick(1, 6));
      end
      2: short_pulse();
      3: begin
        random_inputs();
        pulse(pick(100, 600));
      end
      4: begin
        wait_not_busy(1'(pick(0, 1)));
        random_inputs();
        pulse(pick(1, 4));
      end
      5: strobe_at_lockout_end(pick(-3, 3));
      6: reset_during_sequence();
      7: wait_cycles(pick(0, 40));
      8: wait_cycles(pick(100, 300));
      9: wait_cycles(pick(RELAX_CYCLES / 2, RELAX_CYCLES + RELEASE_PHASE));
      10: other_after_release();
      default: random_inputs();
    endcase
  endtask

  initial begin
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);
    strobe_at_lockout_end(-1);
    strobe_at_lockout_end(0);
    other_after_release();
    repeat (OPERATIONS) operation();
    wait_cycles(RELAX_CYCLES + 2 * RELEASE_PHASE);
    done = 1'b1;
  end

  task automatic count_cover(input string name, input int count, inout int misses);
    $display("%s: %-34s %0d", NAME, name, count);
    if (count == 0) begin
      $display("%s: coverage missed: %s", NAME, name);
      misses++;
    end
  endtask

  task automatic coverage(output int misses);
    misses = 0;
    count_cover("accepted holes", accepted[0], misses);
    count_cover("accepted electrons", accepted[1], misses);
    count_cover("refused holes in lockout", refused_lockout[0], misses);
    count_cover("refused electrons in lockout", refused_lockout[1], misses);
    count_cover("other polarity taken in lockout", taken_other, misses);
    count_cover("refused on the last lockout cycle", refused_last_cycle, misses);
    count_cover("taken on the first free cycle", taken_first_cycle, misses);
    count_cover("strobe during a sequence", ignored_busy, misses);
    count_cover("short strobe caught", short_caught, misses);
    count_cover("short strobe missed", short_missed, misses);
    count_cover("reset in precharge", reset_precharge, misses);
    count_cover("reset in hold", reset_hold, misses);
  endtask

endmodule

module tpseq_bench;

  // a short lockout for the long random run, and the product value
  tpseq_check #(.RELAX_OVERRIDE(300), .SEED(20250611), .OPERATIONS(3000), .NAME("relax 300")) short_relax ();
  tpseq_check #(.SEED(7919), .OPERATIONS(120), .NAME("relax 7400")) product ();

  initial begin
    int misses_short, misses_product;
    wait (short_relax.done && product.done);
    short_relax.coverage(misses_short);
    product.coverage(misses_product);
    $display("cycles = %0d", short_relax.cycle + product.cycle);
    $display("failures = %0d", short_relax.failures + product.failures + misses_short + misses_product);
    $finish;
  end

  // cycle limit in case a wait never ends
  initial begin
    #(25.0 * 4000000);
    $display("cycle limit reached");
    $display("failures = %0d", short_relax.failures + product.failures + 1);
    $finish;
  end

endmodule
