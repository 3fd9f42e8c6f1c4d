Tuning span, N0 = 13
====================

The DAC gave I_B = I_u (13 + code). The first step reached 5.2% at ss_1v62_m40_low (ac bench,
``signoff sim signoff/crossings.toml ac``, schematic), because g_m rises with current at an
exponent of 0.64 to 0.68 at the cold, low-passive crossings. A step over 4% lets the trim miss
80 MHz by more than 2%, so N0 was raised. The failures page (Tuning span) keeps the analysis.
