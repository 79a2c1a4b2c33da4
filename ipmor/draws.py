import random
import re
import sys
from math import sqrt
from pathlib import Path

from . import IpmorError

# python -m ipmor.draws writes the fixed random parts of the bus sets into ipmor/stimuli.py
SEEDS = {"selection": 2026122001, "check": 2026122002}
COUNT = 48
WIRES = 4
# the input-slew index of every driver cell at ss_100C_1v40, in ps
INDEX_PS = (10, 31.6228, 100, 316.228, 1000, 3162.28, 10000)
TARGET = Path(__file__).with_name("stimuli.py")
BEGIN = "# random part, begin"
END = "# random part, end"


def kept_slews():
    """Slews in whole ps that a drawn stimulus may not take: the index points and their midpoints, where the
    victim, neighbour and mixed patterns play."""
    between = [sqrt(first * second) for first, second in zip(INDEX_PS, INDEX_PS[1:])]
    return {round(slew) for slew in (*INDEX_PS, *between)}


def draw(seed, taken=(), count=COUNT, wires=WIRES):
    """count stimuli as (edges, slew in ps): each wire's edge drawn from rise, fall and quiet with at least one
    wire switching, the slew log-uniform over the index and rounded to 1 ps. A draw that repeats one in taken or
    an earlier one, or lands on a slew of the other patterns, is drawn again."""
    generator = random.Random(seed)
    first, last = INDEX_PS[0], INDEX_PS[-1]
    kept = kept_slews()
    seen = set(taken)
    rows = []
    while len(rows) < count:
        letters = "".join(generator.choice("rfq") for _ in range(wires))
        slew = round(first * (last / first) ** generator.random())
        if set(letters) == {"q"} or slew in kept or (letters, slew) in seen:
            continue
        seen.add((letters, slew))
        rows.append((letters, slew))
    return tuple(rows)


def parts(cases=()):
    """The selection and check parts, the check part drawn clear of the selection part and of the cases."""
    selection = draw(SEEDS["selection"], taken=cases)
    check = draw(SEEDS["check"], taken=(*cases, *selection))
    return {"selection": selection, "check": check}


def listing(found, wires=WIRES):
    lines = [BEGIN, "# written by python -m ipmor.draws from the seeds in ipmor/draws.py; edges per wire, slew in ps",
             "RANDOM = {", f"    {wires}: {{"]
    for name, rows in found.items():
        lines.append(f'        "{name}": (')
        for start in range(0, len(rows), 6):
            lines.append("            " + " ".join(f'("{letters}", {slew}),' for letters, slew in rows[start:start + 6]))
        lines.append("        ),")
    lines += ["    },", "}", END]
    return "\n".join(lines)


def write(target=TARGET):
    from .stimuli import CASES
    text = target.read_text()
    pattern = re.compile(f"^{re.escape(BEGIN)}$.*?^{re.escape(END)}$", re.DOTALL | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise IpmorError(f"{target}: no single block from '{BEGIN}' to '{END}' to write the random part into")
    block = listing(parts(CASES.get(WIRES, ())))
    target.write_text(pattern.sub(lambda _: block, text))
    print(f"draws: wrote {2 * COUNT} stimuli of a {WIRES}-wire bus into {target}", file=sys.stderr)


if __name__ == "__main__":
    write()
