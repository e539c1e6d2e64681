import os
import sys

from gauge.measure import code_errors
from gauge.waveform import conversions, read_wrdata


def figures(data, vdd, vref):
    sampled, vdiff, codes = conversions(data, vdd, skip=2, count=64)
    errors = code_errors(vdiff, codes, vref)
    return codes, errors, int(max(abs(errors)))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "convert.dat"))
    codes, errors, worst = figures(data, float(os.environ["SIGNOFF_VDD"]),
                                   float(os.environ["SIGNOFF_VREF"]))

    print("codes " + " ".join(str(code) for code in codes))
    print("errors " + " ".join(str(error) for error in errors))
    print(f"max_error_lsb = {worst}")


if __name__ == "__main__":
    sys.exit(main())
