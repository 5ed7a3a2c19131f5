Power with the controller, first attempt
========================================

Design: every OTA's bias diode xmb widened from 24u to 26u (ng=3, L = 0.5 um), so that every current mirrored from ibias inside the OTA (input tail, feedback tail, output stage and start-up bleed) falls by 7.7 %. The lower bandwidth moved the -135 degree point 0.5 % down against the -3 dB point at tt (stability bench, code 16: 9.372 against 9.454 MHz), so every lead resistor of the bank was lengthened by 6.5 % as well (xrf 204.59u to 217.89u, xr0 to xr4 likewise), which put the two points back within 0.23 % at tt, as before.

Runs: signoff sim on 2026-12-23, comparator and detector extracted, on the working tree of commit ab6f2fe with the two cells changed: stability and headroom, noise, linearity and startup at tt, slow and fast; tune at tt, slow and fast with the three clocks; lag at tt with 8 mismatch samples.

Result:

- Power during tuning at tt 7.44 mW (tune bench), which with the controller's 0.34 mW makes about 7.78 mW, inside row 7's 8 mW.
- Cut-off after tuning 10.15, 10.03 and 10.32 MHz at tt, slow and fast (10.18, 10.06 and 10.34 before), every run locked, settle at most 16.3 cycles, retarget errors 2.56 % (72 MHz) and 0.07 % (88 MHz) at tt.
- Differential phase margin at least 61.38 degrees and common-mode at least 47.38 degrees, both at fast (61.13 and 47.64 before).
- Tail margin 42.1 mV at slow (37.5 before), noise at most 272 uVrms, HD3 at most -83.0 dBc, startup 1 at every corner.
- The project row lag_offset missed: 0.4026 ns at tt, sample 1, against 0.4 ns (0.3945 ns before). The half difference between rising and falling crossings comes from the comparator's and the OTAs' offsets divided by the sine's slope at the crossing, and it rose by 2 %.

The change was reverted, because lag_offset is a row that was met and may not be missed. lag_offset had only 5.5 ps of margin before the attempt, so any cut in the filter's current that moves the tone's slope needs that margin first, for example a larger tone or a comparator with less offset.
