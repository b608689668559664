# Mode codes

from itertools import product

# Pins of a code, in order
PINS = ("en1", "st1", "fn1", "en2", "st2", "fn2")

# Forms of each mode as EN1 ST1 FN1 EN2 ST2 FN2, with the ignored bits at 0 and at 1
MODES = {
    "hgfp": ["110110"],
    "fp35": ["111110", "110111"],
    "fp30": ["111111"],
    "fp25": ["111100", "111101", "100111", "101111"],
    "lgfp": ["100100", "101101"],
    "mgmp": ["110000", "110011", "000110", "011110"],
    "mp25": ["111000", "111011", "000111", "011111"],
    "lgmp": ["100000", "101011", "000100", "011101"],
    "lglp": ["000000", "011011"],
}
UNUSED = ["110100", "110101", "100110", "101110"]
LABELS = {"hgfp": "HG-FP", "fp35": "FP35", "fp30": "FP30", "fp25": "FP25", "lgfp": "LG-FP",
          "mgmp": "MG-MP", "mp25": "MP25", "lgmp": "LG-MP", "lglp": "LG-LP"}

# Codes of the transient supply and top benches, the specified modes with FN1 and FN2 at 0
TRANSIENT_CODES = ("110110", "110000", "110010", "000110", "010110", "000000",
                   "010010", "100000", "100010", "000100", "010100", "100100")

# Modes of the specification, and the fine steps added to them
SPECIFIED = ("hgfp", "mgmp", "lglp", "lgmp", "lgfp")
FINE = ("fp35", "fp30", "fp25", "mp25")

# Units on and units at the output, of four
UNITS = {"hgfp": (4, 4), "fp35": (4, 3.5), "fp30": (4, 3), "fp25": (4, 2.5), "lgfp": (4, 2),
         "mgmp": (3, 3), "mp25": (3, 2.5), "lgmp": (3, 2), "lglp": (2, 2)}

# Every code of the six pins
CODES = ["".join(bits) for bits in product("01", repeat=len(PINS))]


def branch_units(enable, steer, fine):
    """Units on and units at the output of one branch."""
    if not enable:
        return 0, 0
    if not steer:
        return 1, 0
    return 1, 0.5 if fine else 1


def mode_of(code):
    """Mode of a six-bit code, or 'unused' for the two codes of full power with one branch out."""
    if len(code) != len(PINS) or set(code) - {"0", "1"}:
        raise ValueError(f"mode code {code!r} is not six bits")
    bits = [bit == "1" for bit in code]
    first = branch_units(*bits[:3])
    second = branch_units(*bits[3:])

    # One branch wholly at the output and the other wholly dumped
    if {first, second} == {(1, 1), (1, 0)}:
        return "unused"
    units = (2 + first[0] + second[0], 2 + first[1] + second[1])
    for mode, expected in UNITS.items():
        if units == expected:
            return mode
    raise ValueError(f"code {code} has no mode")
