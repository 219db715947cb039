# ==============================================================================
# convert_post.py : SNDR and worst error of the convert bench
# ==============================================================================

import os
import sys
from pathlib import Path

from model import measure

BITS = [f"q{bit}" for bit in range(9, -1, -1)]
CONVERSIONS = 32
INPUT_HZ = 490e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample_hz = float(os.environ["SIGNOFF_FCLK"]) / 14
    table = measure.read_wrdata(folder / "convert.data", ["valid", "cal_done", *BITS])
    codes, stamps = measure.codes_at_strobes(table, BITS)
    if len(codes) < CONVERSIONS:
        raise measure.MeasureError(f"{len(codes)} conversions found, {CONVERSIONS} needed")
    codes = codes[-CONVERSIONS:]
    ratio = INPUT_HZ / sample_hz
    print(f"conversions = {len(codes)}")
    print(f"sndr_db = {measure.sndr_db(codes, ratio):.3f}")
    print(f"worst_error_lsb = {measure.worst_error(codes, ratio):.4f}")
    print("codes: " + " ".join(map(str, codes)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
