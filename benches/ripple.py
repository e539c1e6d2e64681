import os
import sys

from gauge.quantizer import ideal_code
from gauge.spectrum import sndr_db, tone_dbfs
from gauge.waveform import conversions, read_wrdata

SIGNAL_BIN = 7
SPUR_BINS = [5, SIGNAL_BIN - 5, SIGNAL_BIN + 5]


def figures(data, vdd, vref):
    sampled, vdiff, codes = conversions(data, vdd, skip=4, count=64)
    ideal = ideal_code(vdiff, vref=vref)
    return codes, tone_dbfs(ideal, SPUR_BINS), sndr_db(codes, SIGNAL_BIN), tone_dbfs(codes, SPUR_BINS)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "ripple.dat"))
    codes, ideal_spur, sndr, spur = figures(data, float(os.environ["SIGNOFF_VDD"]),
                                            float(os.environ["SIGNOFF_VREF"]))

    print("codes " + " ".join(str(code) for code in codes))
    print(f"ideal_spur_dbfs = {ideal_spur:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"spur_dbfs = {spur:.2f}")


if __name__ == "__main__":
    sys.exit(main())
