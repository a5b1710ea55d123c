"""Closed-loop figures of the phase-domain loop for a given Kvco, Icp and filter: python3 -m clorail.loopgain"""
import argparse

from clorail.model import Loop


def main():
    parser = argparse.ArgumentParser(description="closed-loop figures of the phase-domain loop")
    for name, value in vars(Loop()).items():
        if name != "reg_poles":
            parser.add_argument(f"--{name}", type=type(value), default=value)
    parser.add_argument("--reg", type=float, nargs="+", default=[50e6], help="regulator poles, Hz")
    args = vars(parser.parse_args())
    poles = tuple(args.pop("reg"))
    loop = Loop(**args, reg_poles=poles)
    for name, value in loop.figures().items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
