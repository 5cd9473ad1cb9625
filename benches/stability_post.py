import os
import sys

from measure import MeasureError, phase_margin_deg, read_table

CASES = ["lossy0", "lossy63", "bqa0", "bqa63", "bqb0", "bqb63", "hold0", "hold63", "reset0", "reset63"]
HALVES = ["i", "q"]
LOOPS = {"diff": "pm_diff_deg", "cm": "pm_cm_deg"}


def injection(case, half, loop, kind):
    """tv (kind v) or ti (kind i) of one half's probe, from its own ac run."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"stability_{case}_{half}_{loop}_{kind}.txt")
    table = read_table(path, ["re", "im"])
    return table["x"], table["re"] + 1j * table["im"]


def main():
    failures = 0
    for case in CASES:
        for half in HALVES:
            for loop, figure in LOOPS.items():
                try:
                    freq, tv = injection(case, half, loop, "v")
                    freq_i, ti = injection(case, half, loop, "i")
                    if len(freq) != len(freq_i) or (freq != freq_i).any():
                        raise MeasureError("the two injections ran on different frequencies")
                    # Middlebrook: the return ratio from the voltage and the current injection
                    loop_gain = (tv * ti - 1) / (tv + ti + 2)
                    margin, unity = phase_margin_deg(freq, loop_gain)
                except MeasureError as error:
                    print(f"{case} {half} {loop}: not made, {error}")
                    failures += 1
                    continue
                print(f"{figure} = {margin:.6g}")
                print(f"{case} {half} {loop}: unity at {unity / 1e6:.1f} MHz")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
