Tuning span, N0 = 14
====================

A copy of the circuit with N0 = 14 (``signoff sim signoff/crossings.toml ac``, schematic, all
sixteen crossings) reached only 71.8 to 74.8 MHz at code 31 at the four 85 C, high-passive
crossings, and its largest step grew to 5.1%. The span is capped by the copies' headroom at code
31, not by N0, so N0 went back to 17 (failures page, Tuning span with N0 = 14).
