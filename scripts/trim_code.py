#!/usr/bin/env python3
"""The tester's trim computation: from VOUT read at TRIM = 0, the code whose table entry lands nearest 0.9 V.

VOUT(c) = (V_REF + V_OS) / beta(c), and the amplifier's offset V_OS does not depend on the code, so
VOUT(c) / VOUT(0) = beta(0) / beta(c) = p(0) / p(c), with p(c) the selected tap's position in divider units:

    R_p  = 2 r_f N_f / (2 + r_f N_f)          the shunt across two main units, N_f fine units long
    p(c) = THI + R_p / 2 - c R_p / N_f          code c's tap, counted from VSS; code 0 the shunt's middle

(r_f the fine unit's resistance in main units; N_f = 23, since the shunt's 24 units have their end ones doubled).
The string is one rhigh device throughout, so the table holds over process and temperature; r_f = 1.017 is the kit's
typical ratio of a 1.5 um by 9 um unit to a 2 um by 12 um unit.

    python3 scripts/trim_code.py VOUT_AT_CODE_0     prints the code to program and the table
"""
import sys

TARGET_V = 0.9
THI_UNITS = 17
FINE_UNITS = 23
FINE_RATIO = 1.017
CODES = range(-8, 8)


def shunt_units(fine_ratio=FINE_RATIO, fine_units=FINE_UNITS):
    """Resistance of two main units in parallel with the shunt string, in main units."""
    string = fine_ratio * fine_units
    return 2 * string / (2 + string)


def tap_position(code, fine_ratio=FINE_RATIO):
    if code not in CODES:
        raise ValueError(f"trim code {code} outside -8 to +7")
    shunt = shunt_units(fine_ratio)
    return THI_UNITS + shunt / 2 - code * shunt / FINE_UNITS


def table(fine_ratio=FINE_RATIO):
    """VOUT(c) / VOUT(0) for every code, -8 first."""
    zero = tap_position(0, fine_ratio)
    return {code: zero / tap_position(code, fine_ratio) for code in CODES}


def pick(vout_code0, fine_ratio=FINE_RATIO, target=TARGET_V):
    """The code whose predicted VOUT is nearest the target; the lower code on a tie."""
    if not 0.5 < vout_code0 < 1.3:
        raise ValueError(f"VOUT at code 0 of {vout_code0} V is not a regulated output")
    ratios = table(fine_ratio)
    return min(CODES, key=lambda code: (abs(vout_code0 * ratios[code] - target), code))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: trim_code.py VOUT_AT_CODE_0")
    vout = float(argv[1])
    code = pick(vout)
    print(f"code = {code}")
    for entry, ratio in table().items():
        print(f"{entry:+d} {ratio:.5f} {vout * ratio:.4f}")


if __name__ == "__main__":
    main(sys.argv)
