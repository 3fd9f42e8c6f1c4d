# robfilt

robfilt is a tunable third-order 0.5 dB Chebyshev current-mode lowpass on SKY130. It is the
channel-select filter of a wideband receiver's baseband, with its cutoff trimmed to 80 MHz from a
1.62 to 1.98 V supply over -40 to 85 C. The filter is a leapfrog of three fully balanced
current-mode integrators on the ladder states V1, I2 and V3. Each integrator is built from
nfet_01v8_lvt mirrors whose diode conductance is cancelled by a cascoded cross-coupled pair, fed by
PMOS high-swing cascode sources under common-mode feedback. A wide-swing bias with a 5-bit current
DAC tunes g_m. In test mode two integrators close into a quadrature oscillator whose cycles a
SystemVerilog counter reads against a 10 MHz tester clock.

## Block diagram

```
 IINP,IINN --> INT1 (X1) --> INT2 (X2) --> INT3 (X3) --> R_L loads --> OUTP,OUTN
                 ^  |  damp     ^  |          |  ^ damp (steered off in test mode)
                 +--|-----------+  +---(-V3)--+  +-- pf_branch (test mode)
                    |  (-I2)                  +-- slicer --> osc
 IREF, CODE[4:0] --> bias_dac --> VBP, VBPC, VBNC, VBN, VBX, ICM1..3, IPF
 TE --> steer + replica (INT1 to INT2, INT3 damping), pf_branch, slicer, counter
 CLK_REF, osc, TE --> cutoff_counter --> COUNT[9:0], DONE
```

## Results

doc/datasheet.rst is the filter's reference manual: pins, operating conditions, the results at every
corner and crossing, the code-to-cutoff curve, the count-to-cutoff ratio and the tester's trim
procedure.

The figures below come from `signoff run` on signoff/robfilt.toml and signoff/crossings.toml in a
clean clone of commit 1fb1ca7, the same runs that `.ci/run` makes. In
every whole-filter run the integrator is the drawn cell, extracted from build/gds/integrator.gds
with capacitance only; the bias, steering, replica, PF branch and slicer are their schematics.
Mismatch rows use the kit's mismatch models with fixed seeds. The locked corners are tt (27 C,
1.8 V), slow_cold (ss, -40 C, 1.62 V, high R and C) and fast_hot (ff, 85 C, 1.98 V, low R and C).
The crossings, named PROCESS_VDD_TEMP_PASSIVES (for example ss_1v62_85_high), are the sixteen
combinations of ss or ff, 1.62 or 1.98 V, -40 or 85 C and low or high passives, and four more at
85 C and 1.62 V: ss and ff with typical passives (ss_1v62_85_typ, ff_1v62_85_typ) and tt with
high and with typical passives. The CI run of the final commit prints every row again.

| Figure | Limit | Locked corners: worst (where), range | Crossings: worst (where), range |
|---|---|---|---|
| Cutoff after trim (MHz) | 76 to 84 | 79.86 (slow_cold), 79.86 to 81.06; 8 samples at tt 79.11 to 81.06 | 78.72 (ss_1v62_m40_low), 78.72 to 81.06 |
| Cutoff at the code trimmed at 27 C and 1.8 V, project row drift (MHz) | 76.8 to 83.2 | 79.86 (slow_cold), 79.86 to 81.06 | 77.66 (ss_1v98_m40_low), 77.66 to 81.06 |
| Codes left on each side of the trim, project row trim_spare | at least 2 | 6 (fast_hot), 6 to 14 | 5 (ss_1v62_m40_low), 5 to 14 |
| Passband ripple (dB) | at most 1.0 | 0.658 (fast_hot), 0.560 to 0.658; samples 0.571 to 0.633 | 0.744 (ss_1v62_m40_low), 0.500 to 0.744 |
| Attenuation at 240 MHz (dB) | at least 26 | 30.43 (fast_hot), 30.43 to 30.86 | 30.20 (tt_1v62_85_high), 30.20 to 31.48 |
| THD, 40 uA at 10 MHz, mid code (%) | at most 1 | 0.649 (slow_cold), 0.050 to 0.649; samples 0.105 to 0.248 | 0.847 (ff_1v98_m40_high), 0.048 to 0.847 |
| Count error (%) | at most 4 | 0.56 (fast_hot), 0.14 to 0.56; 4 samples 0.46 to 0.83 | 2.17 (ff_1v62_85_high), 0.00 to 2.17 |
| Oscillator start (ns) | at most 800 | 165 (slow_cold), 105 to 165 | 197 (ss_1v62_m40_low), 87 to 197 |
| Count error (%) and oscillator start (ns) at codes 0 and 1, project rows | at most 4, at most 800 | not run there | 0.53 (ss_1v62_m40_high, code 0), 0.03 to 0.53; 485 (ss_1v98_m40_high, code 0), 424 to 485; at ss_1v98_m40_high and ss_1v62_m40_high |
| Integrator DC gain at the trimmed code (dB) | at least 36 | 45.79 (slow_cold); 8 samples 36.54 to 49.78 | 43.88 (ss_1v62_m40_low), 43.88 to 78.31 |
| CMFB phase margin, whole filter (deg) | at least 45 | 61.57 (fast_hot), 61.57 to 72.49 | 61.08 (ss_1v98_85_high), 61.08 to 73.24 |
| Power-up (ns) | at most 1000 | 847.6 (slow_cold), 557.1 to 847.6 | 878.1 (ss_1v62_m40_low), 443.6 to 878.1 |
| Rejection from power-up (dB) | at least 26 | 30.47 (fast_hot), 30.47 to 30.90 | 30.27 (tt_1v62_85_high), 30.27 to 31.50 |
| Rejection after a test-mode excursion (dB) | at least 26 | 29.45 (tt) | not run there |
| Power, mid code, oscillator off (mW) | at most 11 | 7.03 (tt) | not run there |
| Input noise at 10 MHz (pA/rtHz), stretch | at most 20 | 16.13 (tt) | not run there |
| Headroom at code 31, project row (mV) | at least 50 | not run there | 59.0 (ss_1v62_85_high), 59.0 to 67.2 at the six 1.62 V crossings with low or high passives |
| g_m loop phase margin, project row bias_pm (deg) | at least 45 | 56.08 (fast_hot), 56.08 to 71.88 | 51.95 (ss_1v98_m40_low), 51.95 to 71.88 |
| Bias start-up from 100 ns and 10 us ramps, project rows | at most 1000 ns, 5 us | 527.4 ns (slow_cold), settled at the 10 us ramp's end | 611.7 ns (ss_1v62_85_high), settled at the ramp's end |
| g_m R against 27 C, project row gmr_drift (%) | at most 1 | 8.86 (fast_hot, missed) | 14.21 (ss_1v62_m40_low, missed), 2.27 to 14.21 |
| Model cutoff against transistors (%) | at most 3 | 0.92 (slow_cold), 0.57 to 0.92 | 1.00 (ss_1v62_m40_low), 0.28 to 1.00 |
| Logic bench, failed checks | 0 | 0 in 62 cases | not run there |
| Counter outputs unknown after reset | 0 | 0 | not run there |
| Counter setup slack, hold slack (ns), route violations | at least 0, at least 0, 0 | 2.906 (slow), 0.157 (fast), 0 | not run there |

signoff/integrator.toml, on the drawn cell alone: DRC and LVS pass, and the lone integrator's DC
gain from a bias made by the bench is 43.00 dB at slow_cold (signoff run at commit f5072ca); its planted layout fault (a cross
device's gate strapped to its own side) fails LVS. signoff/robfilt.toml's three planted faults
are caught: a cross device on its own side (integrator gain), INT2's capacitors drawn at INT1's
size (cutoff, a figure of the model) and a synchronous osc-domain clear in the counter (logic
bench). The 100-sample run of the integrator's gain under mismatch at slow_cold (`make mismatch`
at commit f5072ca, extracted integrator) has 2 samples of 100 below 36 dB, worst 34.1 dB, a miss
listed in signoff/pending (integ_gain_yield); doc/mismatch.rst gives it with the command that
made it.

The CMFB margin is the lowest of the lone integrator and of every characteristic locus of the
whole filter's three loops, opened together in normal and in test mode.

The count's K is 0.42873 MHz per count, used unchanged at every corner. It is the measured cutoff
over the measured oscillator frequency times the 3.2 us window, taken from one trimmed typical run
of the count bench (`signoff sim signoff/robfilt.toml count --corner tt` at commit 8dd8eac,
extracted integrator: code 14, cutoff 80.0214 MHz, oscillator 58.3268 MHz), so the count's
quantisation enters only once. The count also holds at codes 0 and 1 on slow transistors at
-40 C with high passives, two project rows of signoff/crossings.toml.

## Blocks

| Cell | File | Function |
|---|---|---|
| integrator | cells/integrator.spice | balanced integrator, three unit copies, CMFB |
| bias_dac | cells/bias_dac.spice | g_m loop: the code sets the copies' g_m against IREF x R; wide-swing bias lines, cross cascode line VBX, ICM and IPF |
| steer | cells/steer.spice | transmission gates at a copy's cascode drain |
| replica | cells/replica.spice | DC replica of a steered copy pair, and its dump |
| pf_branch | cells/pf_branch.spice | test-mode negative conductance on INT3, clipped in the current domain |
| slicer | cells/slicer.spice | INT3 state to a logic clock |
| robfilt | cells/robfilt.spice | top level, capacitors with triode leads, start kick, loads, counter in d_cosim |
| cutoff_counter | rtl/cutoff_counter.sv | counts osc over 32 clk_ref periods |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IINP, IINN | input | differential signal current, no DC |
| IREF | input | 10 uA from a source to VDD |
| CODE[4:0] | input | tuning code, 1.8 V CMOS |
| TE | input | test enable |
| CLK_REF | input | 10 MHz tester clock |
| OUTP, OUTN | output | differential voltage on 1 kohm res_high_po loads to VDD |
| COUNT[9:0], DONE | output | test-mode count and its valid flag |

## Tools and use

The project needs ngspice 45 with vlnggen, Verilator, Icarus Verilog, Python 3, GNU make, Magic,
KLayout, OpenROAD with Yosys and OpenSTA, the OpenROAD flow scripts in $FLOW_HOME (for the
counter's flow) and the sky130A PDK in $PDK_ROOT. Sign-off is the machine's `signoff` command,
which the project needs and does not ship. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine that has the EDA tools, the kit and `signoff`, the set-up is:

```
apt-get update && apt-get install -y make patch coreutils time
python3 -m pip install -r requirements.txt
"${PYTHON_EXE:-python3}" -m pip install "pyyaml>=5"
```

requirements.txt lists every Python package that a make target imports: numpy, pytest and
matplotlib (the plots of `make records` and `make thd-sweep`). PyYAML is for the flow scripts'
own Python. .ci/run makes the same installs.

| Command | What it does |
|---|---|
| `make sim` | builds the counter library, trims over all 32 codes at tt and prints the cutoff, ripple and attenuation |
| `make test` | builds the counter library and runs the unit tests (measurement code, counter in d_cosim) |
| `make signoff` | the whole sign-off run |
| `make devices` | device data of the integrator, written to doc/devices.rst |
| `make mismatch` | 100 fixed seeds of the integ bench at slow_cold, summarised into doc/mismatch.rst (about 4 minutes on 8 cores, not in CI) |
| `make logic` | the counter's self-checking bench and its reset test, in Icarus |
| `make flow` | the counter through the stock OpenROAD flow on sky130_fd_sc_hd, into build/flow, with its slack and violations (about a minute) |
| `make records` | the model beside the transistors at every corner and crossing, the code-to-cutoff curves and the noise spectrum, written to doc/records.rst with the datasheet's plots (about 4 minutes on 8 cores, not in CI) |
| `make limiter` | the PF branch's DC transfer at every corner and crossing, written to doc/limiter.rst (about 15 minutes on 2 cores, not in CI) |
| `make trim-count` | the count bench at 27 C and 1.8 V at tt and at ss and ff with low and high passives, written to doc/trim_count.rst; the rows at codes 0 and 1 run there too and are left out of the page (about 15 minutes on 2 cores, not in CI) |
| `make thd-sweep` | THD against I_B from the model's large-signal form, written to doc/thd_sweep.rst (seconds, not in CI) |
| `make layout` | draws the integrator with Magic into build/gds/integrator.gds, which every configuration extracts |
| `make layout-png` | redraws doc/integrator_layout.png from the built GDS |
| `make ci-cost BEFORE=DIR AFTER=DIR` | each bench's cost and figures from the build/signoff folders of two whole CI runs, written to doc/ci_cost_runs.rst |
| `bash .ci/run` | what CI runs: installs the Python packages, `make test`, `make layout`, then `signoff run` on every configuration, and prints signoff/pending |

The test command is `make test`.

CI's cost: a clean clone's `time bash .ci/run` with an empty HOME took 79.3 CPU-minutes of user time
and 24.0 minutes of wall time at commit 1c1189c on an 8-core AMD EPYC machine, alone on it, with four
sign-off runs side by side, inside the 150 CPU-minute budget. The cost depends on the machine: at
commit 3b9688d, a commit not in main's history with fewer crossings, a slower 8-core machine took
175.5 CPU-minutes, and the same benches read 87.6 to 134.4 CPU-minutes on one machine over one
afternoon (commits 8f107ed to bb1ca9b). On a 2-core machine of the 1c1189c machine's speed the run
would need about 40 minutes of wall time (its user time over two cores; not run on such a machine).
doc/ci_cost.rst gives each bench's cost and figures.

## Open items

signoff/pending lists every row and part not met or not built, with its reason. The cutoff, the
drift row and the codes to spare are met at every corner and crossing, 85 C at 1.62 V included.
g_m R against 27 C misses its 1% row at every corner and crossing that leaves 27 C, the tuning
range's steps reach 4.44%, the mid-code I_B floor of the design review is not met, the
test-mode oscillator's swing leaves the plan's 0.15 to 0.3 I_B at three 85 C crossings (up to
0.315) and in one tt sample (0.144), and 2 of the 100 mismatch samples of `make mismatch` fall
below the integrator's 36 dB. Three budgets of the plan are still not met (INT2's parasitic share, INT3's
mode capacitance and the excess phase spread), each with three recorded attempts kept as
patches in doc/attempts, and the list holds two weaknesses found in the benches.
