Tail margin, third attempt
==========================

Design: every OTA tail measured, including the common-mode feedback tail xmct, and the mirrors from ibias (xmb, xmb2, xmt, xmct, xma1, xma2) shortened from L = 1 um to 0.5 um for a lower saturation voltage. Two variants on top of it were tried in scratch decks.

Runs: the headroom and stability benches with `signoff sim` at each corner.

======================================================  ==========================  ===============================================
variant                                                 slow, xmt / xmct (mV)       common-mode margin, ota1 / ota2 / ota3 (deg)
======================================================  ==========================  ===============================================
mirrors at 0.5 um (kept)                                58.7 / 37.5                 fast 48.0 / 47.6 / 48.0
and a feedback pair of 80u/0.5u                         57.8 / 66.4                 fast 36.3 / 35.8 / 36.2, tt 43.6 / 43.1 / 43.5
and mirrors twice as wide, feedback at 30 uA            55.5 / 53.2                 fast 30.2 to 31.1, tt 35.9 to 36.6
======================================================  ==========================  ===============================================

Result: the kept design has 37.5 mV at the slow corner, set by xmct. Both variants that met 50 mV broke the 45 degree common-mode limit and were reverted.
