"""Measurement entry point"""

import sys

from measure import adc, noise, psrr, response, settling, startup
from measure.waveform import MeasureError

BENCHES = {"adc": adc, "response": response, "settling": settling, "psrr": psrr, "startup": startup, "noise": noise}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]].main()
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
