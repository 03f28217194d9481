Resting offset with mismatch
============================

The resting differential output (outp - outn before the first pulse of the pulse bench) was run in
30 fixed-seed mismatch samples at tt by ``make offset-mismatch``, which runs ``signoff sim
signoff/addqfe.toml pulse --corner tt --samples 30`` and then ``python3 -m addqfe.mismatch`` on the
sample folders. The circuits were those of commit 11512f7, with the core from its extracted layout
and the other cells from their schematics. Every sample found its operating point by gmin or source
stepping.

============== ============
figure         value
============== ============
samples        30
mean           -0.87 mV
sigma          9.00 mV
least          -21.79 mV (sample 13)
greatest       13.02 mV (sample 30)
beyond 30 mV   none
============== ============

The samples, in mV: 4.53, -10.08, 8.44, -6.08, -2.80, -1.20, -2.30, 9.97, -7.83, -8.46, -1.83,
7.48, -21.79, -0.39, 7.35, 3.66, -21.77, 12.08, -4.79, 4.67, -7.03, 7.76, -7.98, -8.27, -0.10,
-2.25, -7.22, 11.17, 5.92, 13.02. The first eight are the samples of the offset_mismatch row in
CI. With a sigma of 9.0 mV, 30 mV lies at 3.3 sigma from the mean.
