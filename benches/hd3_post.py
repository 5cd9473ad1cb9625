import os
import sys

from measure import MeasureError, hd3_dbc, read_table, spur_dbc, tone

TONE = 1e6
PERIODS = 3
HIGHEST = 9
CODES = [0, 63]


def main():
    try:
        columns = [f"{side}{code}" for code in CODES for side in ("outp", "outn")]
        table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "hd3.txt"), columns)
        for code in CODES:
            output = table[f"outp{code}"] - table[f"outn{code}"]
            spur, order = spur_dbc(table["x"], output, TONE, PERIODS, HIGHEST)
            print(f"hd3_dbc = {hd3_dbc(table['x'], output, TONE, PERIODS):.6g}")
            print(f"spur_dbc = {spur:.6g}")
            print(f"out_vpp = {2 * abs(tone(table['x'], output, TONE, PERIODS)):.6g}")
            print(f"code {code}: figures above, largest spur at harmonic {order}")
    except MeasureError as error:
        print(f"hd3_dbc and spur_dbc not made: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
