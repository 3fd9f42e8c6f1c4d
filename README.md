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

The figures below come from `signoff run` on signoff/robfilt.toml and signoff/crossings.toml at
commit ac05c79, the last commit that changed a circuit, including the model, logic and flow rows.
In every whole-filter run the integrator is the drawn cell, extracted from build/gds/integrator.gds with capacitance only; the
bias, steering, replica, PF branch and slicer are their schematics. Mismatch rows use the kit's
mismatch models with fixed seeds. The locked corners are tt (27 C, 1.8 V), slow_cold (ss, -40 C,
1.62 V, high R and C) and fast_hot (ff, 85 C, 1.98 V, low R and C). The crossings are the sixteen
combinations of ss or ff, 1.62 or 1.98 V, -40 or 85 C and low or high passives, named
PROCESS_VDD_TEMP_PASSIVES (for example ss_1v62_85_high).

| Figure | Limit | Locked corners: worst (where), range | Crossings: worst (where), range |
|---|---|---|---|
| Cutoff after trim (MHz) | 76 to 84 | 79.49 (slow_cold), 79.49 to 80.26; 8 samples at tt 79.51 to 80.53 | 70.93 (ss_1v62_85_high, missed), 70.93 to 81.05 |
| Passband ripple (dB) | at most 1.0 | 0.617 (fast_hot), 0.50 to 0.617; samples 0.518 to 0.576 | 0.641 (ss_1v98_85_low), 0.50 to 0.641 |
| Attenuation at 240 MHz (dB) | at least 26 | 30.68 (fast_hot), 30.68 to 30.84 | 30.32 (ff_1v98_m40_high), 30.32 to 33.71 |
| THD, 40 uA at 10 MHz, mid code (%) | at most 1 | 0.148 (fast_hot), 0.121 to 0.148; samples 0.120 to 0.150 | 0.172 (ff_1v62_85_high), 0.115 to 0.172 |
| Count error (%) | at most 4 | 1.58 (fast_hot), 0.42 to 1.58; samples 0.10 to 1.04 | 1.83 (ff_1v62_85_low), 0.01 to 1.83 |
| Oscillator start (ns) | at most 800 | 197 (slow_cold), 90 to 197 | 255 (ss_1v62_m40_low), 85 to 255 |
| Integrator DC gain at the trimmed code (dB) | at least 36 | 48.75 (slow_cold); 8 samples 38.66 to 58.87 | 38.48 (ff_1v62_85_high), 38.48 to 57.89 |
| CMFB phase margin, whole filter (deg) | at least 45 | 58.8 (tt), 58.8 to 64.3 | 58.1 (ss_1v98_85_low), 58.1 to 65.8 |
| Power-up (ns), tran at commit 448c0cc | at most 1000 | 989 (slow_cold), 530 to 989 | 1037 (ss_1v62_m40_low, missed), 518 to 1037 |
| Rejection from power-up (dB) | at least 26 | 30.68 (fast_hot), 30.68 to 30.82 | 30.28 (ff_1v98_m40_high), 30.28 to 33.70 |
| Rejection after a test-mode excursion (dB) | at least 26 | 30.89 (tt) | not run there |
| Power, mid code, oscillator off (mW) | at most 11 | 6.50 (tt) | not run there |
| Input noise at 10 MHz (pA/rtHz), stretch | at most 20 | 15.92 (tt) | not run there |
| Headroom at code 31, project row (mV) | at least 50 | not run there | 57.5 (ss_1v62_m40_low), 57.5 to 65.7 at the six 1.62 V crossings it runs at |
| Model cutoff against transistors (%) | at most 3 | 1.11 (slow_cold), 0.78 to 1.11 | 1.18 (ss_1v62_85_low), 0.45 to 1.18 |
| Logic bench, failed checks | 0 | 0 in 62 cases | not run there |
| Counter outputs unknown after reset | 0 | 0 | not run there |
| Counter setup slack, hold slack (ns), route violations | at least 0, at least 0, 0 | 2.906 (slow), 0.157 (fast), 0 | not run there |

signoff/integrator.toml, on the drawn cell alone: DRC and LVS pass, and the lone integrator's DC
gain from a bias made by the bench is 44.83 dB at slow_cold (run at commit ac05c79); its planted layout fault (a cross
device's gate strapped to its own side) fails LVS. signoff/robfilt.toml's three planted faults
are caught: a cross device on its own side (integrator gain), INT2's capacitors drawn at INT1's
size (cutoff, a figure of the model) and a synchronous osc-domain clear in the counter (logic
bench). The 100-sample run of the integrator's gain under mismatch at slow_cold (`make mismatch`
at commit 96740fa, extracted integrator) has no sample below 36 dB, worst 38.6 dB; doc/mismatch.rst
gives it with the command that made it. It was not run again after the bias changes of commits
65e3ac0 and ac05c79, whose 8 samples at slow_cold read 38.66 to 58.87 dB.

The CMFB margin is the lowest of the lone integrator and of every characteristic locus of the
whole filter's three loops, opened together in normal and in test mode.

The count's K is 0.42358 MHz per count, used unchanged at every corner. It is the measured cutoff
over the measured oscillator frequency times the 3.2 us window, taken from one trimmed typical run
of the count bench (the count bench at tt in `signoff run signoff/robfilt.toml` at commit 61c1326,
extracted integrator: code 13, cutoff 80.2952 MHz, oscillator 59.2381 MHz), so the count's
quantisation enters only once.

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
| `make mismatch` | 100 fixed seeds of the integ bench at slow_cold, summarised into doc/mismatch.rst (about 10 minutes on 8 cores, not in CI) |
| `make logic` | the counter's self-checking bench and its reset test, in Icarus |
| `make flow` | the counter through the stock OpenROAD flow on sky130_fd_sc_hd, into build/flow, with its slack and violations (about a minute) |
| `make records` | the model beside the transistors at every corner and crossing, the code-to-cutoff curves and the noise spectrum, written to doc/records.rst with the datasheet's plots (about 5 minutes on 8 cores, not in CI) |
| `make limiter` | the PF branch's DC transfer at every corner and crossing, written to doc/limiter.rst (about 15 minutes on 2 cores, not in CI) |
| `make trim-count` | the count bench at 27 C and 1.8 V at tt and at ss and ff with low and high passives, written to doc/trim_count.rst (about 10 minutes on 2 cores, not in CI) |
| `make thd-sweep` | THD against I_B from the model's large-signal form, written to doc/thd_sweep.rst (seconds, not in CI) |
| `make layout` | draws the integrator with Magic into build/gds/integrator.gds, which every configuration extracts |
| `make layout-png` | redraws doc/integrator_layout.png from the built GDS |
| `make ci-cost BEFORE=DIR AFTER=DIR` | each bench's cost and figures from the build/signoff folders of two whole CI runs, written to doc/ci_cost_runs.rst |
| `bash .ci/run` | what CI runs: installs the Python packages, `make test`, `make layout`, then `signoff run` on every configuration, and prints signoff/pending |

The test command is `make test`.

CI's cost: a clean clone's `time bash .ci/run` with an empty HOME took 107.7 CPU-minutes of user
time and 17.4 minutes of wall time at commit fad3fd9 on an 8-core machine (278.6 CPU-minutes and
51.2 minutes at fcf6ec8, on a machine shared with other simulations). On 2 cores that is about
55 minutes. doc/ci_cost.rst gives each bench's cost and figures before and after.

## Open items

signoff/pending lists every row and part not met or not built, with its reason: the cutoff at the
four 85 C, high-passive crossings and the tuning range (missed; the three recorded attempts in
doc/failures.rst changed N0 at a fixed unit and do not show the row out of reach, so it fails in
the crossings' run until the g_m reference of the plan's section 10 is built), the power-up at two cold, low-passive crossings (found when
the tran bench began to measure against the operating point, no attempt yet), and three budgets of the plan that are not met (INT2's
parasitic share, INT3's mode capacitance and the excess phase spread). Each of those three has
three recorded attempts, and the third meets its budget in a scratch copy; the three candidates
interact and are kept as patches in doc/attempts for one revision of the cells. The list also
holds two weaknesses found in the benches.
