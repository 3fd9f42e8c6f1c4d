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

Every figure below is from the schematic, before the integrator was drawn, simulated by
`signoff run signoff/robfilt.toml` at commit cbc0b83 (spec table `build/signoff/robfilt/spec/table.md`
of that run). Corners are tt (27 C, 1.8 V), slow_cold (ss, -40 C, 1.62 V, high R and C) and
fast_hot (ff, 85 C, 1.98 V, low R and C). Mismatch rows use the kit's mismatch models with fixed
seeds.

| Figure | Limit | Worst value | Where | Range over the runs | Netlist |
|---|---|---|---|---|---|
| Cutoff after trim (MHz) | 76 to 84 | 79.57 | tt | 79.57 to 80.37 | schematic |
| Cutoff after trim, 8 samples (MHz) | 76 to 84 | 79.47 | tt sample 4 | 79.47 to 80.39 | schematic |
| Passband ripple (dB) | at most 1.0 | 0.687 | fast_hot | 0.519 to 0.687 | schematic |
| Passband ripple, 8 samples (dB) | at most 1.0 | 0.631 | tt sample 8 | 0.578 to 0.631 | schematic |
| Attenuation at 240 MHz (dB) | at least 26 | 30.62 | slow_cold | 30.62 to 31.38 | schematic |
| THD, 40 uA at 10 MHz, mid code (%) | at most 1 | 0.144 | fast_hot | 0.095 to 0.144 | schematic |
| THD, 8 samples (%) | at most 1 | 0.137 | tt sample 8 | 0.110 to 0.137 | schematic |
| Count error (%) | at most 4 | 2.57 | slow_cold | 0.00 to 2.57 | schematic |
| Count error, 4 samples (%) | at most 4 | 1.30 | tt sample 2 | 0.14 to 1.30 | schematic |
| Power, mid code, oscillator off (mW) | at most 11 | 6.69 | tt | | schematic |
| Input noise at 10 MHz (pA/rtHz), stretch | at most 20 | 15.8 | tt | | schematic |
| Integrator DC gain (dB) | at least 36 | 54.0 | slow_cold | | schematic |
| Integrator DC gain, 8 samples (dB) | at least 36 | 44.0 | slow_cold sample 7 | 44.0 to 70.0 | schematic |
| CMFB phase margin, whole filter (deg) | at least 45 | 63.1 | fast_hot | 63.1 to 73.2 | schematic |
| Oscillator start (ns) | at most 800 | 226 | slow_cold | 217 to 226 | schematic |
| Power-up (ns) | at most 1000 | 337 | slow_cold | 223 to 337 | schematic |
| Rejection after a test-mode excursion (dB) | at least 26 | 30.03 | tt | | schematic |
| Rejection from power-up (dB) | at least 26 | 30.55 | slow_cold | 30.55 to 31.31 | schematic |
| Model against transistors (%) | at most 3 | not built | | | |
| Logic bench, reset, setup, hold, route | | not built | | | |

The CMFB margin is the lowest of the lone integrator and of every characteristic locus of the
whole filter's three loops, opened together in normal and in test mode. The lone integrator alone
shows 83 to 85 degrees; the whole filter in test mode sets the worst case.

The count's K is 0.42466 MHz per count, used unchanged at every corner. It is the measured cutoff
over the measured oscillator frequency times the 3.2 us window, taken from one trimmed typical run
of the count bench (`signoff sim signoff/robfilt.toml count --corner tt --samples 0`, schematic:
code 14, cutoff 79.431 MHz, oscillator 58.452 MHz), so the count's quantisation enters only once.

## Blocks

| Cell | File | Function |
|---|---|---|
| integrator | cells/integrator.spice | balanced integrator, three unit copies, CMFB |
| bias_dac | cells/bias_dac.spice | wide-swing bias, I_B = I_u (17 + code), cross cascode line VBX, ICM and IPF |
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

The project needs ngspice 45 with vlnggen, Verilator, Python 3 with numpy and pytest, GNU make, Magic,
KLayout (for the layout picture only) and the sky130A PDK in $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs
and does not ship. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the counter library, trims over all 32 codes at tt and prints the cutoff, ripple and attenuation |
| `make test` | builds the counter library and runs the unit tests (measurement code, counter in d_cosim) |
| `make signoff` | the whole sign-off run |
| `make devices` | device data of the integrator, written to doc/devices.rst |
| `make layout` | draws the integrator with Magic into build/gds/integrator.gds, which every configuration extracts |
| `make layout-png` | redraws doc/integrator_layout.png from the built GDS |
| `bash .ci/run` | what CI runs: installs the Python packages, `make test`, `make layout`, then `signoff run` on every configuration, and prints signoff/pending |

The test command is `make test`.

## Open items

signoff/pending lists every row and part not met or not built, with its reason. The model, the
counter's logic bench, reset test and flow, the further planted
faults, the crossings and the datasheet are still to come.
