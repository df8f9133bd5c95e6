"""The settled-band cold-lock case: a model parameter set whose bank is core b's frequency at every code
once the tanks have settled, in place of the model bench's 6 ns tuning trials.

    python3 scripts/settled_case.py PARAMS.json BANDS.log --run "make bands at <commit>" > CASE.json

PARAMS.json is the model bench's parameter set at a corner (the params.json its run writes); BANDS.log
is the output of benches/free.py --bands 0-15 at the same corner (make bands), which prints
'f_b_cN_ghz = number' for each code. Every other parameter is kept. The search counts core b, so its
frequencies are the ones used.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402

CODES = 16
LINE = re.compile(r"^f_b_c(\d+)_ghz = (\S+)$")


class CaseError(Exception):
    pass


def settled_bank(text):
    """core b's frequency in Hz at each of the 16 codes, from the bands run's output"""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("f_b_c"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise CaseError(f"line {number}: expected 'f_b_cN_ghz = number', got {line!r}")
        code = int(match.group(1))
        try:
            ghz = float(match.group(2))
        except ValueError:
            raise CaseError(f"line {number}: {match.group(2)!r} is not a number") from None
        if not 0 <= code < CODES:
            raise CaseError(f"line {number}: code {code} lies outside the bank")
        if code in found:
            raise CaseError(f"line {number}: code {code} given twice")
        if not 1.0 < ghz < 4.0:
            raise CaseError(f"line {number}: {ghz} GHz is not an output frequency")
        found[code] = ghz * 1e9
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise CaseError(f"no frequency for codes {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def settled_case(params, bands_text, run):
    """params with bank_hz replaced by the settled bands; ParamError where the result is not a set"""
    case = dict(params)
    case["bank_hz"] = settled_bank(bands_text)
    case["generated_by"] = (f"scripts/settled_case.py: the model bench's parameter set at {params['corner']}, "
                            f"bank_hz from core b at the preset after 150 ns free-running ({run})")
    return model_params.check(case)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("bands")
    parser.add_argument("--run", required=True, help="the bands run, as the case names it")
    args = parser.parse_args(argv)
    try:
        params = model_params.load(args.params)
        case = settled_case(params, Path(args.bands).read_text(), args.run)
    except (OSError, CaseError, model_params.ParamError) as error:
        print(f"settled_case.py: error: {error}", file=sys.stderr)
        return 2
    print(json.dumps(case, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
