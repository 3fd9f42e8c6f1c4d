"""curve: the model's cutoff at every code, beside the whole filter's ac at the same codes.

Each integrator runs alone at all 32 codes in one ngspice process. The result goes to curve.csv
in the run folder; the datasheet's code-to-cutoff plot is drawn from it.
"""

import numpy as np

from benches import model as blocks
from robfilt import bench, model


def sweep(index):
    body, _ = blocks.block_deck(index, 0)
    level = bench.vdd()
    control = ["op"]
    for code in bench.CODES:
        control += [f"alter vcode{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]
        control += blocks.block_sweep(index, f"block{index}_code{code}")
    bench.run(f"curve{index}", body, "\n".join(control))


def main():
    transistors = {code: cutoff for code, cutoff in bench.trim(bench.code_sweep())[1].items()}
    for index in (1, 2, 3):
        sweep(index)

    rows = []
    for code in bench.CODES:
        integrators = []
        output = None
        for index in (1, 2, 3):
            freq, vectors = blocks.read_block(index, f"block{index}_code{code}")

            # the code curve needs no noise; one femtoampere keeps the figures valid
            integrators.append(model.fit_integrator(freq, vectors[0], vectors[1], 1e-15))
            if index == 3:
                output = model.fit_output(freq, vectors[2] / vectors[0])
        predicted = model.predict(integrators, output, blocks.temp())["cutoff_hz"]
        rows.append((code, predicted / 1e6, transistors[code] / 1e6))
        print(f"* code {code:2d}: model {predicted / 1e6:.3f} MHz, transistors {transistors[code] / 1e6:.3f} MHz")

    table = np.array(rows)
    np.savetxt(bench.folder() / "curve.csv", table, delimiter=",", fmt=["%d", "%.4f", "%.4f"],
               header="code,model_mhz,transistors_mhz", comments="")
    errors = np.abs(table[:, 1] / table[:, 2] - 1) * 100
    print(f"curve_err_max_pct = {errors.max():.3f}")
    print(f"model_code0_mhz = {table[0, 1]:.3f}")
    print(f"model_code31_mhz = {table[-1, 1]:.3f}")


if __name__ == "__main__":
    bench.guard(main, "curve")
