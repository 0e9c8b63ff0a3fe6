#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

BENCHES = ("model", "loop")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: loop.py {{{'|'.join(BENCHES)}}}")
    if sys.argv[1] == "model":
        from pllbench import modelbench
        modelbench.main()
    else:
        from pllbench import loopbench
        loopbench.main()


if __name__ == "__main__":
    main()
