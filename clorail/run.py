"""Run a block deck at a corner outside signoff: python3 -m clorail.run DECK [--corner typ]"""
import argparse
import sys
from pathlib import Path

from clorail import spice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--passives", choices=("typ", "wcs", "bcs"),
                        help="resistor and capacitor corner in place of the corner's own")
    parser.add_argument("--top", action="store_true", help="include the loop top too")
    args = parser.parse_args()

    deck = Path(args.deck)
    tag = f"{deck.stem}-{args.corner}"
    if args.vdd is not None:
        tag += f"-v{args.vdd:g}"
    if args.temp is not None:
        tag += f"-t{args.temp:g}"
    if args.passives is not None:
        tag += f"-{args.passives}"
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / tag, args.vdd, args.temp,
                            args.passives)
    title, _, body = deck.read_text().partition("\n")
    text = title + "\n" + setting.includes(args.top) + body
    try:
        log = spice.run(text, setting.folder, deck.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"log: {setting.folder / (deck.stem + '.log')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
