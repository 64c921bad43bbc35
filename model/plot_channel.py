#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="loss and coupling of the interposer channel between 50 ohm ports")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "channel_loss.png"))
    args = parser.parse_args(argv)
    channel.plot(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
