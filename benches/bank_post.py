import os
import sys

import numpy as np

from measure import MeasureError, bank_dnl_lsb, bank_falls, bank_inl_lsb, bank_steps, read_bank

FEEDBACK = ("sump_outn", "sumn_outp")
NODES = ("sump_node", "sumn_node")


def main():
    try:
        banks = read_bank(os.path.join(os.environ["SIGNOFF_DIR"], "bank.txt"))
        figures = {name: (bank_dnl_lsb(banks[name]), bank_inl_lsb(banks[name]), bank_falls(banks[name]),
                          bank_steps(banks[name]))
                   for name in FEEDBACK}
        nodes = {name: banks[name] for name in NODES}
    except (MeasureError, KeyError) as error:
        print(f"bank figures not made: {error}", file=sys.stderr)
        return 1

    for name, (dnl, inl, falls, steps) in figures.items():
        capacitance = banks[name]
        widest = int(np.argmax(np.abs(steps - 1)))
        print(f"bank_dnl_lsb = {dnl:.4g}")
        print(f"bank_inl_lsb = {inl:.4g}")
        print(f"bank_falls = {falls}")
        print(f"{name}: figures above; {capacitance[0] * 1e15:.1f} to {capacitance[-1] * 1e15:.1f} fF, "
              f"worst step from code {widest} to {widest + 1} is {steps[widest]:.2f} units")
    for name, capacitance in nodes.items():
        print(f"{name}: {capacitance[0] * 1e15:.1f} to {capacitance[-1] * 1e15:.1f} fF from code 0 to 63")
    return 0


if __name__ == "__main__":
    sys.exit(main())
