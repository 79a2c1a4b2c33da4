import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-z]?)$")


def capacitance_matrix(text):
    """C of a reference netlist, from its capacitor lines alone."""
    entries = []
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"unparsed capacitor line: {line}")
        match = VALUE.match(words[3])
        if not match or match.group(2) not in SCALE:
            raise ValueError(f"unparsed capacitance: {line}")
        entries.append((words[1], words[2], float(match.group(1)) * SCALE[match.group(2)]))
    nodes = sorted({node for first, second, _ in entries for node in (first, second)} - {"ref"})
    if not nodes:
        raise ValueError("no capacitor in the netlist")
    index = {node: k for k, node in enumerate(nodes)}
    C = np.zeros((len(nodes), len(nodes)))
    for first, second, farads in entries:
        for one, other in ((first, second), (second, first)):
            if one != "ref":
                C[index[one], index[one]] += farads
                if other != "ref":
                    C[index[one], index[other]] -= farads
    return C, [entry for entry in entries if entry[2] < 0]


def main(net="bus4", corner="ss_100C_1v40"):
    from ipmor.reference import netlist
    from ipmor.corners import spef_path

    text, _ = netlist(spef_path(net, corner))
    C, negative = capacitance_matrix(text)
    smallest = np.linalg.eigvalsh(C).min()
    for first, second, farads in negative:
        print(f"reference {net}: capacitor {first} {second} is {farads:.4g} F")
    print(f"reference {net}: smallest eigenvalue of C is {smallest:.4g} F")
    if smallest <= 0:
        print(f"reference {net}: C is not positive definite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
