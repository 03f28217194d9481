Sequencer logic
===============

The test-pulse sequencer addqfe_tpseq (``rtl/addqfe_tpseq.sv``) is judged outside ngspice by a
self-checking testbench and a reset test in Icarus, and by a run through the stock OpenROAD flow
of the ihp-sg13g2 platform. Two command benches of ``signoff/addqfe.toml`` run them: ``logic``
prints ``failures`` and ``reset_unknowns``, and ``flow`` prints ``setup_slack_ns``,
``hold_slack_ns`` and ``route_violations``. Neither depends on an analog corner, so both are
judged at tt alone. The function bench still runs the same RTL with the channel through d_cosim.

Testbench
---------

``tests/logic/tpseq_bench.sv`` holds two copies of one checking module, each with its own clock,
sequencer, reference model and random stimulus from a fixed seed:

============== ============= =========== ==========================================================
copy           RELAX_CYCLES  seed        stimulus
============== ============= =========== ==========================================================
relax 300      300 (set)     20250611    3,000 random operations
relax 7400     own default   7919        directed lockout cases, then 120 random operations
============== ============= =========== ==========================================================

The second copy leaves the parameter at the sequencer's own default and holds it to 7,400 cycles,
so a changed default fails there.

The reference model is written from the sequence in the README. It samples ``strobe`` through two
flip-flops, finds the rising edge of the second, and at that edge latches ``code_in`` and
``pol_in`` and starts a sequence unless a lockout of that polarity is running. Counting cycles from
that edge, ``sel`` is high for 241 cycles, ``pre`` from the second to the last, and ``fire`` for the
last 120. The release starts the lockout of the polarity that fired, 7,400 cycles (or the shortened
value), and a strobe decided while it runs is refused. Every output is compared with the model at
each falling clock edge, away from every input change:

=================================== ===============================================================
check                               failure
=================================== ===============================================================
sel, pre, fire                      differ from the model in any cycle
code, pol                           differ from the values at the model's latching edge, or change
                                    in a cycle where no sequence starts
busy                                low during a sequence, in the cycle of a synchronised rising
                                    edge, or while pol_in selects a polarity in lockout; high while
                                    the sequencer is idle, pol_in's polarity is free and no strobe
                                    is in the second or third flip-flop
truth table                         pre or fire high with sel low; pre rising without sel high
                                    in the cycle before; pre and fire rising together
precharge and hold                  fire rising after other than exactly 120 cycles of pre alone;
                                    sel falling after other than exactly 120 cycles of fire
release                             sel falling while pre or fire was low in the cycle before;
                                    pre or fire falling while sel stays high
reset                               sel, pre, fire or busy high while rst_n is low or at its release
=================================== ===============================================================

The truth-table, length and release checks use the outputs alone, so they do not share a fault
with the model. A reset pulse may fall between two comparisons, so each one also clears the
checks' history.

During a lockout ``busy`` follows ``pol_in``: it is high while ``pol_in`` selects the polarity
that is relaxing and low otherwise, so a tester can strobe the other polarity at once. ``busy``
also stays high while ``strobe`` is held high after a release, because only a new rising edge
starts a sequence.

The random operations are strobes of 1 to 6 cycles, strobes of 100 to 600 cycles that run across
a sequence, strobes of 1 to 20 ns at random places in the cycle (caught when they span a rising
edge), strobes after waiting for ``busy`` to fall, strobes of the polarity that fired last within
three cycles of the lockout's end, strobes of the other polarity right after a release, resets at
a random point of a sequence, and waits from none to more than one lockout. ``code_in`` and
``pol_in`` also change while a strobe is still in the synchroniser. A wait that does not end
within a fixed number of cycles counts as a failure, and the whole run stops after 4 million
cycles.

A coverage item that no run reaches counts as a failure. The items and their counts in the last
run:

=================================== ========== ==========
item                                relax 300  relax 7400
=================================== ========== ==========
sequences of holes                  779        33
sequences of electrons              814        21
holes refused in lockout            101        4
electrons refused in lockout        103        10
other polarity taken in lockout     570        21
refused on the last lockout cycle   35         1
taken on the first free cycle       25         2
strobe during a sequence            115        6
short strobe caught                 101        5
short strobe missed                 128        4
reset during the precharge          125        3
reset during the hold               121        2
=================================== ========== ==========

The bench was tried against hand-made changes of the RTL, each on a copy: the precharge state left
one count early, the precharge or the hold counter loaded one short, one synchroniser stage left
out, the hole lockout one cycle short, the lockout keyed to the latched ``pol`` instead of
``pol_in``, the hole lockout started by electron sequences, ``busy`` without the second
synchroniser stage, ``fire`` one cycle long, ``pre`` falling at ``fire``, ``code`` and ``pol``
never latched, and the default lockout set to 7,399. Each gave between 1,451 and 1.6 million
failures.

Reset test
----------

``tests/logic/tpseq_reset.sv`` holds ``rst_n`` low from power-up with ``clk``, ``strobe``,
``code_in`` and ``pol_in`` unknown, then with the clock running and the other inputs still unknown,
and checks every output bit 30 times. It then sets the inputs, releases ``rst_n`` between two
clock edges and checks every output bit at each falling edge for 600 cycles, through a sequence of
each polarity. An output bit that is ever unknown counts once in reset and once after it, and
``reset_unknowns`` is the sum. The test stops with an error if the two sequences did not start,
because the second part would then prove nothing.

A reset clears both lockouts. A reset during a sequence therefore lets the next strobe of the
same polarity start at once, while its branch is still relaxing, and that test pulse comes out
low. The same holds after power-up for electrons (README, section "Test-pulse sequence").

Flow
----

``flow/run.sh`` runs the flow in ``$FLOW_HOME`` with the design configuration ``flow/config.mk``
and the constraints ``flow/constraint.sdc``, with its work folder in ``build/flow``. It then times
the routed design once for each corner, in a session of its own with only that corner's Liberty
loaded (``flow/sta.tcl``), and ``python3 -m addqfe.flowreport`` prints the worse of the two. The
route figure is the number of violations in the detailed router's report, which must agree with
the router's own final count in its log.

======================== ==========================================================================
setting                  value
======================== ==========================================================================
front end                yosys with read_slang (SYNTH_HDL_FRONTEND = slang)
corners                  CORNERS = slow fast, the platform's slow (1.08 V, 125 C) and fast
                         (1.32 V, -40 C) Liberty
hold repair margin       HOLD_SLACK_MARGIN = 0.1 ns
floorplan                CORE_UTILIZATION = 30, PLACE_DENSITY = 0.6
clock tree               CTS_CLUSTER_SIZE = 8 (the Liberty's fanout limit), CTS_BUF_DISTANCE = 100
tracks                   0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/make_tracks.tcl``)
global routing           layer adjustment 0.3 (``flow/fastroute.tcl``)
fill                     sg13g2_fill_1 and sg13g2_fill_2, no decap cells
cores                    NUM_CORES = 1
======================== ==========================================================================

The SDC sets a 25 ns clock (40 MHz) with 0.1 ns of uncertainty and derates of 0.95 early and
1.05 late on cells and nets. Every input but the clock is driven by sg13g2_buf_4 with 0.5 ns (hold)
to 5 ns (setup) of input delay, and every output drives 20 fF with 0 to 5 ns of output delay. The
tester's strobe is asynchronous, and the two-flop synchroniser takes care of it, so its input delay
only keeps the first stage's path timed. The port delays count from the clock port, not from the
mean arrival at the registers, so the SDC is not read again after the clock tree. The parasitics
come from the platform's nominal extraction rules for both corners.

The flow's ``make lvs`` fails as installed and is not run. The routed block gets no configuration
of kind block, so signoff runs no DRC, LVS or timing of its own on it.

Results
-------

``signoff sim signoff/addqfe.toml logic`` and ``signoff sim signoff/addqfe.toml flow`` on commit
acd89fe, at tt (neither uses the corner), one after the other on the shared machine:

======================== ============== =====================================================
figure                   value          where
======================== ============== =====================================================
logic.failures           0              1,385,398 cycles in both copies
logic.reset_unknowns     0
flow.setup_slack_ns      13.734         slow corner, pol_in to busy (fast: 14.422)
flow.hold_slack_ns       0.098          fast corner, code[4] to itself (slow: 0.157)
flow.route_violations    0
======================== ============== =====================================================

The logic bench took 19 s of wall time and the flow bench 85 s, on one core each. The routed
block has 260 cells and 48 flip-flops in a core of 13,172 um2.

The planted fault ``tests/faults/tpseq_precharge_short.patch`` loads the precharge counter one
short, so ``fire`` rises after 119 cycles. On a copy with the patch applied and ``make rtl`` run,
the logic bench printed ``failures = 83051`` and ``reset_unknowns = 0``.
