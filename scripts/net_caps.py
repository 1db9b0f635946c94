#!/usr/bin/env python3
# Wiring capacitance per net
import argparse
import collections

SPICE = "build/extracted/inductor_core.spice"
UNITS = 4


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main():
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors on each net.")
    parser.add_argument("nets", nargs="*", help="nets to report (default: x, y, a and b of every unit)")
    parser.add_argument("--spice", default=SPICE)
    args = parser.parse_args()
    nets = args.nets or [net for unit in range(1, UNITS + 1)
                         for net in (f"xu{unit}_x", f"xu{unit}_y", f"p{unit}", f"q{unit}")]

    # Add every capacitor to both of its nets
    total = collections.Counter()
    for line in open(args.spice):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            farads = value(words[3])
            total[words[1]] += farads
            total[words[2]] += farads

    print(f"net_caps: {args.spice}")
    for net in nets:
        print(f"{net:10s} {total[net] * 1e15:7.2f} fF")
    print(f"{'largest':10s} {max(total[n] for n in nets) * 1e15:7.2f} fF")


main()
