import os
import sys

from measure import MeasureError, gain_db, read_table, value_at

LEVELS = {"mid": "mid-swing", "high": "outp 0.85 V, outn 0.45 V", "low": "outp 0.45 V, outn 0.85 V"}
NOISE_FREQUENCIES = [100e3, 1e6]
GBW_FREQUENCY = 10e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        columns = [f"{level}_{part}" for level in LEVELS for part in ("re", "im")]
        gain = read_table(os.path.join(folder, "ota_gain.txt"), columns)
        noise = read_table(os.path.join(folder, "ota_noise.txt"), ["onoise"])
        for level, words in LEVELS.items():
            response = gain[f"{level}_re"] + 1j * gain[f"{level}_im"]
            print(f"a0_db = {gain_db(gain['x'], response, 1e3):.6g}")
            print(f"{words}: a0 at 1 kHz")
            if level == "mid":
                # taken on the -20 dB/decade slope, because the banks feed the input straight
                # through to the output near 1 GHz and hold the gain near one there
                gbw = abs(value_at(gain["x"], response, GBW_FREQUENCY)) * GBW_FREQUENCY
                print(f"gbw_mhz = {gbw / 1e6:.6g}")
        for frequency in NOISE_FREQUENCIES:
            density = abs(value_at(noise["x"], noise["onoise"], frequency))
            print(f"noise_nv = {density * 1e9:.6g}")
            print(f"input noise at {frequency / 1e6:g} MHz")
    except MeasureError as error:
        print(f"ota figures not made: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
