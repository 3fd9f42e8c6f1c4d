"""headroom: saturation margin of the integrators, the PF branch and the bias at code 31.

The filter is solved at code 31 with TE low and with TE high. In each mode
every MOS under xint1..3, xpf and xbias that carries current is read from
.op, and its margin is |vds| - |vdsat|. margin_mv is the smallest margin of
both modes, and the comment lines below it name the devices that have the
smallest ones.
"""

import re
from pathlib import Path

from robfilt import bench

CODE = 31
BLOCKS = ("xint1", "xint2", "xint3", "xpf", "xbias")
FIELDS = ("id", "vds", "vdsat")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
OFF_AMPS = 0.2e-6
SHOWN = 6

# the lower devices of the reference and DAC self-cascodes share their cascode's gate and work in triode
TRIODE = {"bias_dac": {"xrm", "xfm", "xc0m", "xc1m", "xc2m", "xc3m", "xc4m", "xqm", "xbm", "xgn", "xgpm", "xln", "xpd", "xpo"}}


def subcircuits(paths):
    """{name: [(instance, master, parameters)]} of every .subckt in the files."""
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";", 1)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                found[current].append((head, nodes[-1].lower(), parameters))
    return found


def is_switch(master, parameters):
    """Minimum-length regular-Vt devices are the logic and the switches."""
    regular = master.endswith(("nfet_01v8", "pfet_01v8"))
    return regular and float(parameters.get("l", "0")) <= 0.15


def judged_devices(cells, top="robfilt", prefix="xdut"):
    """Probe paths of the MOS devices under BLOCKS, with their cell and name, walking down from top."""
    devices = []

    def walk(cell, path, inside):
        for name, master, parameters in cells.get(cell, []):
            here = f"{path}.{name}"
            if MOS.match(master):
                if inside and not is_switch(master, parameters) and name not in TRIODE.get(cell, ()):
                    devices.append((f"@m.{here}.m{master}", f"{here[len(prefix) + 1:]}"))
            elif master in cells:
                walk(master, here, inside or (cell == top and name in BLOCKS))

    walk(top, prefix, False)
    if not devices:
        raise bench.SimulationError(f"no MOS device found under {', '.join(BLOCKS)}")
    return devices


def margins(readings, floor=OFF_AMPS):
    """(margin in V, name) of every device that conducts, smallest first.

    readings maps a device name to its id, vds and vdsat. A device that is
    missing a field or reads a non-finite value raises ValueError.
    """
    found = []
    for name, fields in readings.items():
        missing = [field for field in FIELDS if field not in fields]
        if missing:
            raise ValueError(f"{name} has no {', '.join(missing)}")
        if any(value != value or abs(value) == float("inf") for value in fields.values()):
            raise ValueError(f"{name} reads a non-finite value")
        if abs(fields["id"]) >= floor:
            found.append((abs(fields["vds"]) - abs(fields["vdsat"]), name))
    if not found:
        raise ValueError("no device conducts")
    return sorted(found)


def solve(devices, code=CODE):
    """.op in both modes; {mode: {name: {field: value}}}."""
    control = []
    for mode, level in (("normal", 0.0), ("test", bench.vdd())):
        control += [f"alter vte dc={level}", "op"]
        for index, (probe, _) in enumerate(devices):
            for field in FIELDS:
                control += [f"let {mode}_{field}_{index} = {probe}[{field}]",
                            f"print {mode}_{field}_{index}"]
        control.append("destroy all")
    text = bench.run("headroom", bench.surroundings(code), "\n".join(control))
    values = bench.values(text)
    readings = {}
    for mode in ("normal", "test"):
        readings[mode] = {}
        for index, (_, name) in enumerate(devices):
            fields = {field: values[f"{mode}_{field}_{index}"]
                      for field in FIELDS if f"{mode}_{field}_{index}" in values}
            readings[mode][name] = fields
    return readings


def main():
    netlists = [bench.setting("SIGNOFF_NETLIST"), bench.top_level()]
    devices = judged_devices(subcircuits(netlists))
    readings = solve(devices)
    ranked = sorted((margin, name, mode) for mode in readings for margin, name in margins(readings[mode]))
    print(f"code = {CODE}")
    print(f"margin_mv = {ranked[0][0] * 1e3:.1f}")
    print(f"devices = {len(devices)}")
    for margin, name, mode in ranked[:SHOWN]:
        fields = readings[mode][name]
        print(f"* {name} ({mode}): margin {margin * 1e3:.1f} mV, vds {fields['vds']:.3f} V, "
              f"vdsat {fields['vdsat']:.3f} V, id {fields['id'] * 1e6:.1f} uA")


if __name__ == "__main__":
    bench.guard(main, "headroom")
