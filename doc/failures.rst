.. ==============================================================================
.. failures.rst        Design failures met, with cause and fix
.. ==============================================================================

=====================
Menip design failures
=====================

1 Lane and benches
==================

Each entry gives what failed, its cause and the fix.

Behavioural retimer swapped the word halves
   The first behavioural lane decoded with 27% symbol errors at every lag.
   The half-select flop and the q0/q1 flops were clocked by the same p2 edge,
   so the multiplexer used the select's old value and sent d4..d7 ahead of
   d0..d3. The select now samples clk200 on p1, one UI earlier.

Repeated time points in the lane waveform
   ngspice writes a time point twice at breakpoints of the digital stand-ins,
   and the waveform reader refused the file as not increasing in time. The
   reader now keeps the last value of a repeated point and still refuses time
   that runs backwards.
