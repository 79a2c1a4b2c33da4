"""Writes rc_two.spef: two coupled wires of four segments, each coupling listed under both nets."""
from pathlib import Path

GROUND = [4.0, 6.0, 5.0, 3.0]
COUPLING = [2.0, 2.5, 3.0, 1.5]
RESISTANCE = [100.0, 150.0, 120.0, 80.0, 60.0]


def lines():
    text = ['*SPEF "IEEE 1481-1998"', '*DESIGN "rc_two"', '*DATE "none"', '*VENDOR "ipmor tests"',
            '*PROGRAM "tests/cases/rc_two.py"', '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
            '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER []', '*T_UNIT 1 NS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM',
            '*L_UNIT 1 HENRY', '', '*NAME_MAP', '*1 a', '*2 b', '*3 a_drv', '*4 a_far', '*5 b_drv', '*6 b_far', '',
            '*PORTS', '*3 I', '*4 O', '*5 I', '*6 O', '']
    # net b differs from net a in every value, so a swap of the nets shows
    for net, driver, far, other, shift in (("*1", "*3", "*4", "*2", 0), ("*2", "*5", "*6", "*1", 1)):
        pins = [0.5 + 0.25 * shift, 1.0 + 0.25 * shift]
        total = sum(g + 0.5 * shift for g in GROUND) + sum(pins) + sum(COUPLING)
        text += [f'*D_NET {net} {total:.4f}', '', '*CONN', f'*P {driver} I', f'*P {far} O', '', '*CAP']
        entries = [f'{driver} {pins[0]:.4f}']
        entries += [f'{net}:{k + 1} {GROUND[k] + 0.5 * shift:.4f}' for k in range(4)]
        entries += [f'{far} {pins[1]:.4f}']
        entries += [f'{net}:{k + 1} {other}:{k + 1} {COUPLING[k]:.4f}' for k in range(4)]
        text += [f'{n} {entry}' for n, entry in enumerate(entries, 1)]
        text += ['', '*RES']
        chain = [driver] + [f'{net}:{k + 1}' for k in range(4)] + [far]
        text += [f'{k + 1} {chain[k]} {chain[k + 1]} {RESISTANCE[k] * (1 + 0.1 * shift):.4f}' for k in range(5)]
        text += ['*END', '']
    return text


if __name__ == "__main__":
    Path(__file__).with_suffix(".spef").write_text("\n".join(lines()))
