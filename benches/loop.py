#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

BENCHES = ("model", "loop")


def arguments(argv):
    """The bench and, for the loop bench, its channel (CI runs channel 19)."""
    from pllbench import loopbench, mash
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--channel", type=int, default=None,
                        help=f"loop bench only, 0 to {mash.CHANNELS - 1} (default {loopbench.CHANNEL})")
    args = parser.parse_args(argv)
    if args.channel is not None:
        if args.bench != "loop":
            parser.error("--channel serves the loop bench only")
        if not 0 <= args.channel < mash.CHANNELS:
            parser.error(f"channel {args.channel} is outside 0 to {mash.CHANNELS - 1}")
    elif args.bench == "loop":
        args.channel = loopbench.CHANNEL
    return args


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    if args.bench == "model":
        from pllbench import modelbench
        modelbench.main()
    else:
        from pllbench import loopbench
        loopbench.main(args.channel)


if __name__ == "__main__":
    main()
