Design notes
============

Failures met while the channel was designed, each with its cause and the fix that was kept.

Sequencer in d_cosim lost clock edges
-------------------------------------

With the sequencer compiled under a 1 ns / 1 ps timescale, Icarus inside d_cosim counted the
precharge as 108 cycles at one analog time step and 60 at another, because its time drifted
against the analog clock edges. Compiled under 1 ns / 1 ns it counts exactly 120 cycles whatever
the analog step, so the RTL carries that timescale.
