"""model: each integrator alone in its own surroundings, the model from their figures, and the filter.

The trim code is found again from the whole filter's ac response, by the same search as count and
tran. Each integrator then runs alone at that code with its own capacitor, lead and every load that
hangs on its nodes in the top cell, held at balance by a bench dc servo. The model's cutoff, ripple and noise are printed beside the
transistors' at the same code.
"""

import dataclasses
import re

import numpy as np

from robfilt import bench, measure, model

BLOCK_SWEEP = "ac dec 40 1k 1g"
NOISE_SWEEP = "dec 10 1meg 100meg"


# what lands on each integrator's nodes in the top cell, besides its capacitor and lead
LOADS = {
    1: [
        "* bench input network",
        "rin np nn 100k",
        "cinp np 0 0.1p",
        "cinn nn 0 0.1p",
        "* own damping copy and int2's copy, both direct",
        "xland1 vdd vss np nn dump1 vbn vbnc replica",
        "xland2 vdd vss np nn dump2 vbn vbnc replica",
    ],
    2: [
        "* int1's copy through its steering, crossed",
        "xland1 vdd vss l1p l1n dump1 vbn vbnc replica",
        "xsl1 vdd vss l1p nn dumpa te teb steer",
        "xsl2 vdd vss l1n np dumpa te teb steer",
        "* test-mode replica through its steering",
        "xra vdd vss rap ran dumpa vbn vbnc replica",
        "xsa3 vdd vss rap dumpa nn te teb steer",
        "xsa4 vdd vss ran dumpa np te teb steer",
        "* int3's copy, direct",
        "xland2 vdd vss np nn dump2 vbn vbnc replica",
    ],
    3: [
        "* int2's copy, direct",
        "xland1 vdd vss np nn dump1 vbn vbnc replica",
        "* own damping copy through its steering, and the test-mode replica",
        "xland2 vdd vss l3p l3n dump2 vbn vbnc replica",
        "xsl1 vdd vss l3p np dumpb te teb steer",
        "xsl2 vdd vss l3n nn dumpb te teb steer",
        "xrb vdd vss rbp rbn dumpb vbn vbnc replica",
        "xsb3 vdd vss rbp dumpb np te teb steer",
        "xsb4 vdd vss rbn dumpb nn te teb steer",
        "* limiter, slicer and start kick, all off in normal mode",
        "xpf vdd vss np nn vbpc vbnc tei pf_branch",
        "xsl vdd vss np nn tei osc slicer",
        "xkickp np tei sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3",
        "xkickn nn teb sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3",
    ],
}

# the copy that is measured goes to a held node; the others go where they go in the top cell
OUTPUTS = {
    1: ["xsteer1 vdd vss o1p hold1n dumpo te teb steer",
        "xsteer2 vdd vss o1n hold1p dumpo te teb steer",
        "xdump vdd vss dop don dumpo vbn vbnc replica",
        "vh1p vnext hold1p 0", "vh1n vnext hold1n 0",
        "vmp vnext o2p 0", "vmn vnext o2n 0"],
    2: ["vh1p vnext o1p 0", "vh1n vnext o1n 0",
        "vmp vnext o2p 0", "vmn vnext o2n 0"],
    3: ["* crossed to the output loads and the next stage",
        "xrlp vdd o1n vss sky130_fd_pr__res_high_po w=1 l=1.9",
        "xrln vdd o1p vss sky130_fd_pr__res_high_po w=1 l=1.9",
        "cwop o1n vss 10f", "cwon o1p vss 10f",
        "coutp o1n 0 0.2p", "coutn o1p 0 0.2p",
        "vmp vnext o2p 0", "vmn vnext o2n 0",
        "* damping copy through its steering",
        "xsteer1 vdd vss o3p hold3p dumpb te teb steer",
        "xsteer2 vdd vss o3n hold3n dumpb te teb steer",
        "vh3p vnext hold3p 0", "vh3n vnext hold3n 0"],
}

# integrator ports as wired in the top cell: outputs 1, 2 and 3
PORTS = {
    1: "o1p o1n o2p o2n vdd vdd",
    2: "o1p o1n o2p o2n vdd vdd",
    3: "o1p o1n o2p o2n o3p o3n",
}


def drawn_mim(capacitor):
    """Nominal capacitance of a cap_mim_m3_1 line: 2 fF/um2 with 0.15 um of edge growth, as in integ."""
    sizes = dict(re.findall(r"\b([wl])=([0-9.]+)", capacitor))
    if set(sizes) != {"w", "l"}:
        raise bench.SimulationError(f"no w and l in the capacitor line '{capacitor}'")
    return 2e-15 * (float(sizes["w"]) + 0.15) * (float(sizes["l"]) + 0.15)


def capacitor_and_lead(index):
    """The capacitor and lead device lines of integrator k, as the top cell draws them."""
    text = bench.top_level().read_text()
    found = {}
    for side in "pn":
        capacitor = re.search(rf"(?m)^xc{index}{side}\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", text)
        lead = re.search(rf"(?m)^xl{index}{side}\s+\S+\s+vbn\s+vss\s+vss\s+(sky130_fd_pr__nfet_01v8_lvt\s.*)$", text)
        if not capacitor or not lead:
            raise bench.SimulationError(f"the top cell has no capacitor or lead xc{index}{side}, xl{index}{side} in the form expected")
        found[side] = (capacitor.group(1).strip(), lead.group(1).strip())
    if found["p"] != found["n"]:
        raise bench.SimulationError(f"integrator {index}'s two sides are drawn differently in the top cell")
    return found["p"]


def block_sweep(index, stem):
    """Control lines of one ac sweep of the block, written to STEM.txt."""
    return [
        BLOCK_SWEEP,
        "let gain = (i(vmp) - i(vmn)) / 2",
        "let admittance = 2 / (v(np) - v(nn))",
        "let vout = v(o1n) - v(o1p)",
        f"wrdata {stem}.txt gain admittance" + (" vout" if index == 3 else ""),
        "destroy all",
    ]


def block_deck(index, code):
    capacitor, lead = capacitor_and_lead(index)
    level = bench.vdd()
    lines = [
        f".include {bench.setting('SIGNOFF_HEADER')}",
        f".include {bench.setting('SIGNOFF_NETLIST')}",
        "* supply, bias and te at the trim code",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref 10u",
    ]
    lines += [f"vcode{bit} code{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(5)]
    lines += [
        "vte te 0 0",
        "vteb teb 0 {vdd}",
        "vtei tei 0 0",
        "xbias vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm1 icm2 icm3 ipf bias_dac",
        "xipf ipf ipf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]
    lines += [f"vicm{other} icm{other} vss 1" for other in (1, 2, 3) if other != index]
    lines += [
        f"xdut vdd vss np nn {PORTS[index]} vbp vbpc vbnc vbx icm{index} icm{index} integrator",
        "* capacitor and lead",
        f"xcp np bp {capacitor}",
        f"xcn nn bn {capacitor}",
        f"xlp bp vbn vss vss {lead}",
        f"xln bn vbn vss vss {lead}",
        "cwp np vss 20f",
        "cwn nn vss 20f",
        *LOADS[index],
        "* next-stage nodes held at the diode level",
        "eo vnext vss vbn vss 1",
        *OUTPUTS[index],
        "* dc servo, far below the integrator's pole",
        "ediff sdiff vss np nn 1",
        "rservo sdiff sfilt 1meg",
        "cservo sfilt vss 100",
        "gservo np nn sfilt vss 1m",
        "iin nn np dc 0 ac 1",
        "* measured copy current, for .noise",
        "hmp mp 0 vmp 1",
        "hmn mn 0 vmn 1",
    ]
    control = [
        "op",
        "let copy_bias = i(vmp)",
        "print copy_bias",
        *block_sweep(index, f"block{index}"),
        f"noise v(mp, mn) iin {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata noise{index}.txt inoise_spectrum",
    ]
    return "\n".join(lines), "\n".join(control)


def read_block(index, stem=None):
    """Frequency, copy gain, node admittance and, for int3, the output voltage."""
    count = 3 if index == 3 else 2
    name = f"{stem or f'block{index}'}.txt"
    data = np.loadtxt(bench.folder() / name, ndmin=2)
    if data.shape[1] != 3 * count or data.shape[0] < 10:
        raise bench.SimulationError(f"{name}: expected {3 * count} columns, got {data.shape}")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return freq, vectors


def read_spectrum(name):
    """Frequency and noise density of a wrdata noise file."""
    data = np.loadtxt(bench.folder() / name, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise bench.SimulationError(f"{name}: expected 2 finite columns, got {data.shape}")
    return data[:, 0], data[:, 1]


def spectrum_at(spectrum, freq):
    return np.exp(np.interp(np.log(freq), np.log(spectrum[0]), np.log(spectrum[1])))


def filter_noise(code):
    """The transistors' input noise spectrum from .noise on the whole filter at the code."""
    body = bench.surroundings(code=code)
    control = [f"noise v(outp, outn) iin {NOISE_SWEEP}", "setplot noise1", "wrdata filter_noise.txt inoise_spectrum"]
    bench.run("filter_noise", body, "\n".join(control), klu=False)
    return read_spectrum("filter_noise.txt")


def write_records(integrators, output, spectra, transistor_noise, freq, gain_db):
    """The model beside the transistors, for the datasheet's plots: response.csv, noise.csv."""
    model_db = model.voltage_gain_db(integrators, output, freq)
    np.savetxt(bench.folder() / "response.csv", np.column_stack([freq, gain_db - gain_db[0], model_db]),
               delimiter=",", header="freq_hz,transistors_db,model_db", comments="")
    rows = []
    for point in transistor_noise[0]:
        at_point = [dataclasses.replace(each, noise=float(spectrum_at(spectrum, point)))
                    for each, spectrum in zip(integrators, spectra)]
        rows.append((point, model.input_noise(at_point, output, [point], temp())[0],
                     spectrum_at(transistor_noise, point)))
    np.savetxt(bench.folder() / "noise.csv", np.array(rows), delimiter=",",
               header="freq_hz,model_a_rthz,transistors_a_rthz", comments="")


def temp():
    return float(bench.setting("SIGNOFF_TEMP"))


def main():
    code, cutoffs, sweep = bench.trim_search()
    freq, gain_db = sweep[code]
    print(f"code = {code}")

    integrators = []
    spectra = []
    output = None
    for index in (1, 2, 3):
        body, control = block_deck(index, code)
        log = bench.run(f"block{index}", body, control, klu=False)
        if "copy_bias" not in bench.values(log):
            raise bench.SimulationError(f"block{index} printed no copy bias")
        block_freq, vectors = read_block(index)
        spectra.append(read_spectrum(f"noise{index}.txt"))
        fitted = model.fit_integrator(block_freq, vectors[0], vectors[1], float(spectrum_at(spectra[-1], model.NOISE_HZ)))
        integrators.append(fitted)
        print(f"int{index}_gain = {fitted.gain:.5g}")
        print(f"int{index}_gm_ms = {fitted.gm * 1e3:.5g}")
        print(f"int{index}_c_i_ff = {fitted.c_i * 1e15:.5g}")
        mim = drawn_mim(capacitor_and_lead(index)[0])
        print(f"int{index}_par_share_pct = {100 * (1 - mim / fitted.c_i):.4g}")
        print(f"int{index}_z1_mhz = {fitted.z1 / 2 / np.pi / 1e6:.5g}")
        print(f"int{index}_p1_mhz = {fitted.p1 / 2 / np.pi / 1e6:.5g}")
        print(f"int{index}_noise_pa = {fitted.noise * 1e12:.5g}")
        print(f"int{index}_bias_ua = {bench.values(log)['copy_bias'] * 1e6:.5g}")
        if index == 3:
            output = model.fit_output(block_freq, vectors[2] / vectors[0])
            print(f"r_load_ohm = {output.r_load:.5g}")
            print(f"p_out_mhz = {output.p_out / 2 / np.pi / 1e6:.5g}")

    predicted = model.predict(integrators, output, temp())
    transistor_cutoff = cutoffs[code]
    transistor_noise = filter_noise(code)
    write_records(integrators, output, spectra, transistor_noise, freq, gain_db)
    print(f"model_cutoff_mhz = {predicted['cutoff_hz'] / 1e6:.4f}")
    print(f"cutoff_mhz = {transistor_cutoff / 1e6:.4f}")
    print(f"cutoff_err_pct = {abs(predicted['cutoff_hz'] / transistor_cutoff - 1) * 100:.3f}")
    print(f"model_ripple_db = {predicted['ripple_db']:.4f}")
    print(f"ripple_db = {measure.ripple(freq, gain_db, transistor_cutoff):.4f}")
    print(f"model_atten240_db = {predicted['atten240_db']:.3f}")
    print(f"atten240_db = {measure.attenuation(freq, gain_db, measure.STOPBAND_HZ):.3f}")
    print(f"model_noise_pa = {predicted['noise'] * 1e12:.4g}")
    print(f"noise_pa = {spectrum_at(transistor_noise, model.NOISE_HZ) * 1e12:.4g}")


if __name__ == "__main__":
    bench.guard(main, "model")
