# Leakage deck without initial conditions
#
# Writes tests/faults/leakage_no_initial_conditions.patch from benches/leakage.sp. Run it again
# after `make benches` or `make nodesets` has changed that deck.

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = "benches/leakage.sp"
PATCH = ROOT / "tests/faults/leakage_no_initial_conditions.patch"
STORAGE = re.compile(r"v\([^)]*xmac\.[^)]*[._](q|qb|srq|srqb)\)=")

HEADER = """Deliberate test bug: the leakage deck has lost its initial conditions. Its .ic lines are
gone, and so are the operating point guesses on the cells' and output latches' storage nodes,
which would otherwise set the same pattern. Every cell then starts from wherever the operating
point leaves it, and the measurement must fail the run.

"""


def strip(lines):
    kept = []
    for line in lines:
        if line.startswith(".ic "):
            continue
        if line.startswith(".nodeset "):
            items = [item for item in line.split()[1:] if not STORAGE.match(item)]
            if not items:
                continue
            line = ".nodeset " + " ".join(items) + "\n"
        kept.append(line)
    return kept


def patch_text():
    original = (ROOT / DECK).read_text().splitlines(keepends=True)
    patched = strip(original)
    if patched == original:
        return None, 0
    diff = difflib.unified_diff(original, patched, f"a/{DECK}", f"b/{DECK}", n=1)
    return HEADER + "".join(diff), len(original) - len(patched)


def main():
    text, removed = patch_text()
    if text is None:
        print(f"no_initial_conditions: {DECK} has no initial conditions to remove", file=sys.stderr)
        return 1
    PATCH.write_text(text)
    print(f"no_initial_conditions: wrote {PATCH.relative_to(ROOT)}, {removed} lines fewer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
