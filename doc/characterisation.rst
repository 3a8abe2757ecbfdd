Characterisation and benches
============================

Characterisation and the benches are not built yet; their open items stand in signoff/pending. This page holds the rules they must follow beyond the plan, taken from the second design review.

Flip-flop constraints
---------------------

A setup or hold point passes only if the flip-flop captures the right value and its clock-to-Q delay is within 10 % of the delay measured with relaxed data timing. Bisecting on the captured value alone would publish the edge of metastability, where clock-to-Q grows without limit.

Both flip-flops take the raw single-phase clock, and master and slave conduct together while CK passes between the two thresholds. A binding row therefore starts with D opposite to Q and lets CK fall at the slowest slew of the tables, for both data values at every corner. Q must hold. The CK pin's max_transition is set to the slowest slew at which that row was met.

Side states
-----------

For an arc with several side states, the slowest state is characterised on the full grid for setup analysis and the fastest state for hold analysis. Both are written as state-dependent arcs with ``when`` conditions.

Write bench and AC sweep
------------------------

The master is written through PMOS pass transistors against the latch's own NMOS, so the write is weakest with slow PMOS and fast NMOS. Besides tt and ss, the write bench and the AC width sweep run at the kit's mos_sf and mos_fs sections, at 1.08 V, -40 C and 125 C, for both data values. The write result is binding at every one of these points.
