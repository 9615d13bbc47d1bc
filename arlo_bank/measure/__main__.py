"""Print a bench's figures as 'name = number' lines, for signoff's post step.

    python -m arlo_bank.measure switch_q [DIR] [--f-q HZ]

DIR is the run folder (default: $SIGNOFF_DIR); f_q defaults to $SIGNOFF_F_Q, the corner's f_q
that signoff sets for a post step. Any fault in the data exits non-zero with a message on stderr
and prints no figure.
"""

import argparse
import os
import sys

from .q import MeasureError, spice_number, switch_q

BENCHES = {"switch_q": switch_q}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.measure", description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f-q", default=os.environ.get("SIGNOFF_F_Q"), help="frequency of the row to read, Hz (default: $SIGNOFF_F_Q)")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder: give DIR or set SIGNOFF_DIR")
        f_q = None if args.f_q in (None, "") else spice_number(args.f_q)
        figures = BENCHES[args.bench](args.folder, f_q)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
