Tuning span, N0 = 17
====================

N0 = 17 is the circuit as built. Every step is at most 3.93% and the curve rises at every step of
every crossing, but code 31 reaches only 70.45 (ss_1v62_85_high) to 73.46 MHz (ff_1v98_85_high) at
the four 85 C, high-passive crossings (``signoff run signoff/crossings.toml`` at commit e64e3c3,
extracted integrator), against the 76 MHz row. With the headroom change of commit 65e3ac0 the same
crossings read 70.92 to 74.12 MHz (``signoff run signoff/crossings.toml`` at that commit). The failures page (Tuning span out of
reach with a linear DAC) gives the analysis.
