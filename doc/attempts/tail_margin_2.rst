Tail margin, second attempt
===========================

Design: the input pair widened to 160u/0.5u, for a lower source-gate voltage in weak inversion.

Runs: `signoff sim signoff/hustune.toml headroom --corner slow` and `signoff sim signoff/hustune.toml stability --corner fast`.

Result: 56.4 mV at the slow corner, but the differential phase margin at the fast corner fell to 57.2, 59.2 and 56.3 degrees for ota1 to ota3 against 60, because the larger input capacitance lowers the feedback factor at high frequency. Reverted.
