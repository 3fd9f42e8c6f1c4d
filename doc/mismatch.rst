Integrator gain under mismatch
==============================

This page is written by ``make mismatch`` (robfilt/mismatch.py) from the run ``signoff sim signoff/robfilt.toml integ --corner slow_cold --samples 100 --out build/mismatch``
at commit f5072ca, with every cell with a layout extracted from it (capacitance only), and bias_dac, steer, replica, pf_branch, slicer on their schematics. Each of the 100 fixed seeds draws the kit's
mismatch models for every device of the filter. The integ bench trims each sample itself and
measures the lone integrator at that code, at slow_cold, against the 36 dB row.

=======================  ========================
Figure                   Value
=======================  ========================
DC gain, mean            47.7 dB
DC gain, sigma           7.5 dB
DC gain, worst sample    34.1 dB
Samples below 36 dB      2 of 100
Node conductance, mean   +0.489% of g_m
Node conductance, sigma  0.432% of g_m
Node conductance, range  -0.443 to +1.973% of g_m
=======================  ========================
