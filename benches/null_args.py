#!/usr/bin/env python3
"""benches/spd_null.sp with the bank code and first-pass centre taken from the search.

    python3 benches/null_args.py SEARCH_LOG DECK --corner ss --vtf 0.25 > deck.sp

SEARCH_LOG is the output of `benches/loop.py tuning` on the extracted ilfd (make's search rule). The
code is the one the search keeps; the centre is core a's free-running frequency at that code moved
from the preset to vtf of the supply along the fitted gain.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import CORNERS, BenchError  # noqa: E402

DECK_CODE = "k0=0 k1=1 k2=1 k3=0"
DECK_CENTRE = r"^let fcen = .*$"


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the search log holds {len(values)} lines '{name} = ...', expected one")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a number") from None


def null_args(text, corner, vtf):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    if not 0.0 < vtf < 1.0:
        raise BenchError(f"vtf {vtf} is not a share of the supply")
    code = figure(text, "bank_code")
    if code != int(code) or not 0 <= code <= 15:
        raise BenchError(f"bank_code {code} is not a 4-bit code")
    code = int(code)
    f_free = figure(text, f"f_code{code}_ghz") * 1e9
    kv = figure(text, "kv_mhz_per_v") * 1e6
    preset = figure(text, "vtune_preset_v")
    centre = f_free + kv * (vtf * CORNERS[corner]["vdd"] - preset)
    return code, centre


def set_deck(deck, code, centre):
    """the deck with its code and centre replaced; each must stand exactly once"""
    bits = " ".join(f"k{bit}={(code >> bit) & 1}" for bit in range(4))
    if deck.count(DECK_CODE) != 1:
        raise BenchError(f"the deck holds '{DECK_CODE}' {deck.count(DECK_CODE)} times, expected once")
    deck = deck.replace(DECK_CODE, bits)
    deck, count = re.subn(DECK_CENTRE, f"let fcen = {centre:.4e}", deck, flags=re.M)
    if count != 1:
        raise BenchError(f"the deck holds {count} lines 'let fcen = ...', expected one")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser(description="spd_null.sp's code and centre from the search")
    parser.add_argument("log")
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vtf", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        code, centre = null_args(Path(args.log).read_text(), args.corner, args.vtf)
        deck = set_deck(Path(args.deck).read_text(), code, centre)
    except OSError as error:
        print(f"null_args: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"null_args: {error}", file=sys.stderr)
        return 1
    print(f"null_args: bank code {code}, first pass about {centre / 1e9:.4f} GHz", file=sys.stderr)
    sys.stdout.write(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
