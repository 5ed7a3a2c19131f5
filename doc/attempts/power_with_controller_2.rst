Power with the controller, second attempt
=========================================

Design: as the first attempt, with half the cut. Every OTA's bias diode xmb widened from 24u to 25u, so the currents mirrored inside the OTA fall by 4 %, and every lead resistor of the bank lengthened by 3.3 % (xrf 204.59u to 211.34u, xr0 850.94u to 879.02u, the others likewise).

Runs: signoff sim on 2026-12-23, comparator and detector extracted, on a scratch copy of commit b2af984 with the two cells changed: tune at tt with the three clocks, lag at tt with 8 mismatch samples, stability at tt and fast. The slow corner, the fast corner's tune and the block benches were not run.

Result:

- Power during tuning at tt 7.64 mW (tune bench), about 7.98 mW with the controller's 0.34 mW, which meets row 7's 8 mW by 0.02 mW.
- lag_offset 0.3976 ns at tt, sample 1, against 0.4 ns (0.3945 ns before).
- Cut-off after tuning at tt 10.16 MHz, locked, settle 10.3 cycles; retarget errors 0.94 % and 0.23 %.
- Differential phase margin at least 61.47 degrees and common-mode at least 47.50 degrees, at fast.

It was not adopted. Both rows would be met by less than the uncertainty of the controller's figure, which takes the flow's default switching activity, and the slow and fast corners of the whole loop were not run. The two attempts show that OTA current trades almost one for one against lag_offset's last few picoseconds, so the next attempt should first give lag_offset margin (a larger tone, or less offset in the offset path) or take the current from the comparators.
