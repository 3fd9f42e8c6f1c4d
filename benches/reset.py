"""reset: counter outputs after power-up and one clk_ref period of te low, osc held low, in Icarus."""

import sys

from robfilt import bench

from benches import logic


def parse(text):
    """Unknown and known nonzero output bits from the reset testbench's output."""
    found = logic.figures(text, ("unknown_outputs", "nonzero_outputs"))
    return found["unknown_outputs"], found["nonzero_outputs"]


def main():
    with logic.workspace() as folder:
        unknown, nonzero = parse(logic.simulate("reset_tb", folder))
    print(f"unknown_outputs = {unknown}")
    print(f"nonzero_outputs = {nonzero}")
    if nonzero:
        print(f"reset: {nonzero} known output bits are not 0 after reset", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    bench.guard(main, "reset")
