Tail margin, fourth attempt
===========================

Design: a matched DC level shift in each OTA's common-mode feedback. A sink xmls of 6.0 uA at tt pulls the sense node cms 30 mV below the output common mode through the two 727 um sense resistors, and an equal sink xmlr pulls the feedback amplifier's reference gate cmref the same 30 mV below vcm through a copy of the sense network (two 727 um rsil resistors with their 9u x 9u bypass capacitors). Both feedback gates sit 30 mV lower, the feedback tail xmct gets that much more Vds, and the outputs stay at vcm. The two sinks mirror the OTA's pull-up reference diode xmnb and add about 14 uW an OTA at tt. It was made together with the bias rework of the same commit (cascoded mirrors at their stated currents, Miller capacitors of 15u x 15u, lead resistors 1.28 times longer), which moves the tail margin too.

Runs: `signoff sim signoff/hustune.toml stability linearity noise headroom startup --corner tt,slow,fast` on 2026-12-24, comparator and detector extracted.

Result:

- Smallest tail margin 60.9 mV at the slow corner (236 mV at tt, 423 mV at fast) against 50 mV: met.
- Common-mode phase margin at least 49.3 degrees, at fast (ota2), against 45; differential at least 63.3 degrees, at fast (ota1).
- Switch overdrive 226 mV at slow, HD3 at most -85.5 dBc, noise at most 276 uVrms, recovery from every OTA output at vdd at all three corners.

The stability bench measures the common-mode loop from cmref rather than from vcm, because the reference network's pole and zero between vcm and cmref would otherwise read as loop gain. The change is kept, and tail_margin leaves the list of rows out of reach.
