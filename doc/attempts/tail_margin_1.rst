Tail margin, first attempt
==========================

Design: OTA input pair 120u/0.5u with a 70 uA tail, mirrors from ibias at L = 1 um.

Run: the headroom bench in the clean-clone CI run of 2026-12-22, which then measured the input pairs' tails only.

Result: 44.7 mV at the slow corner against 50 mV; 215 mV at tt and 399 mV at fast.
