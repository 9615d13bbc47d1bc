"""A bench's figures as 'name = number' lines, for signoff's post step."""

import argparse
import os
import sys

from .array import array_q
from .bias import bias_z
from .cv import cv
from .pair import sweep_ends
from .q import MeasureError, spice_number, switch_q
from .tank import tank

# bias_z runs at its own 1 MHz, so it takes no f_q
BENCHES = {"switch_q": switch_q, "cv": cv, "array_q": array_q, "tank": tank, "pair_sweep": sweep_ends,
           "bias_z": lambda folder, f_q: bias_z(folder)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.measure", description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f-q", default=os.environ.get("SIGNOFF_F_Q"), help="frequency of the row to read, Hz (default: $SIGNOFF_F_Q)")
    parser.add_argument("--vtune-lo", default=os.environ.get("SIGNOFF_VTUNE_LO"), help="cv: the window's low end, V (default: $SIGNOFF_VTUNE_LO)")
    parser.add_argument("--vtune-hi", default=os.environ.get("SIGNOFF_VTUNE_HI"), help="cv: the window's high end, V (default: $SIGNOFF_VTUNE_HI)")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder: give DIR or set SIGNOFF_DIR")
        f_q = None if args.f_q in (None, "") else spice_number(args.f_q)
        window = {}
        if args.bench == "cv":
            for name in ("vtune_lo", "vtune_hi"):
                text = getattr(args, name)
                if text in (None, ""):
                    raise MeasureError(f"no {name}: give --{name.replace('_', '-')} or set SIGNOFF_{name.upper()}")
                window[name] = spice_number(text)
        figures = BENCHES[args.bench](args.folder, f_q, **window)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
