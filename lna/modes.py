# Mode codes

# Codes EN1 ST1 EN2 ST2, with each ignored bit at 0 and at 1
MODES = {
    "hgfp": ["1111"],
    "mgmp": ["1100", "1101", "0011", "0111"],
    "lglp": ["0000", "0101"],
    "lgmp": ["1000", "1001", "0010", "0110"],
    "lgfp": ["1010"],
}
UNUSED = ["1110", "1011"]
LABELS = {"hgfp": "HG-FP", "mgmp": "MG-MP", "lglp": "LG-LP", "lgmp": "LG-MP", "lgfp": "LG-FP"}
