"""The few sky130 design rules the placer needs, in um."""

# cut layer: size, spacing, enclosure below, enclosure below on two adjacent
# sides, enclosure above, enclosure above on two adjacent sides
CUTS = {
    "licon": dict(below=None, above="li", size=0.17, space=0.17, enc_above=0.0, enc_above_end=0.08),
    "mcon": dict(below="li", above="met1", size=0.17, space=0.19, enc_below=0.0, enc_below_end=0.0,
                 enc_above=0.03, enc_above_end=0.06),
    "via": dict(below="met1", above="met2", size=0.15, space=0.17, enc_below=0.055, enc_below_end=0.085,
                enc_above=0.055, enc_above_end=0.085),
    "via2": dict(below="met2", above="met3", size=0.20, space=0.20, enc_below=0.04, enc_below_end=0.085,
                 enc_above=0.065, enc_above_end=0.065),
    "via3": dict(below="met3", above="met4", size=0.20, space=0.20, enc_below=0.06, enc_below_end=0.09,
                 enc_above=0.065, enc_above_end=0.065),
    "via4": dict(below="met4", above="met5", size=0.80, space=0.80, enc_below=0.19, enc_below_end=0.19,
                 enc_above=0.31, enc_above_end=0.31),
}

# wire layers: minimum width and spacing
WIRES = {
    "li": dict(width=0.17, space=0.17),
    "met1": dict(width=0.14, space=0.14),
    "met2": dict(width=0.14, space=0.14),
    "met3": dict(width=0.30, space=0.30),
    "met4": dict(width=0.30, space=0.30),
    "met5": dict(width=1.60, space=1.60),
}

# the stack from li up, and the cut that joins each layer to the next
STACK = ("li", "met1", "met2", "met3", "met4", "met5")
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

# taps, wells and implants
TAP_LICON_ENCLOSURE = 0.12     # tap around licon
IMPLANT_ENCLOSURE = 0.125      # nsdm/psdm around tap or diff
NWELL_ENCLOSE_PDIFF = 0.18
NWELL_ENCLOSE_NTAP = 0.18
NWELL_SPACE_NDIFF = 0.34

# MIM capacitors: capm over met3 and capm2 over met4
MIM = dict(
    bottom_enclose=0.14,    # capm.3, cap2m.3
    via3_enclose=0.14,      # capm.4
    via4_enclose=0.20,      # cap2m.4
    keep_out=1.34,          # capm.11, cap2m.11, unrelated met3 or met4 to the plate
)
