# ============================================================================
# check.py - model gain check against the capacitor ratio
# ============================================================================
import sys
from pathlib import Path

from rubias.figures import FigureError, printed_figures

GAIN_DB      = 40.0   # Cin/Cf = 100
TOLERANCE_DB = 0.5


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model.check MODEL_BENCH_LOG", file=sys.stderr)
        return 2
    log = Path(arguments[1])
    try:
        gain = printed_figures(log.read_text(), ["gain_db"])["gain_db"]
    except (OSError, FigureError) as error:
        print(f"gain_db unread from {log}: {error}")
        return 1
    if abs(gain - GAIN_DB) > TOLERANCE_DB:
        print(f"model gain lies outside {GAIN_DB:g} +- {TOLERANCE_DB:g} dB: {gain:.2f} dB")
        return 1
    print(f"gain_db {gain:.2f} dB, within {GAIN_DB:g} +- {TOLERANCE_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
