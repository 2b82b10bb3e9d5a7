"""SkyWater SKY130: layers, drawing rules, devices, supply and swing."""

NAME = "sky130"

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

# text labels on each metal
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# pin shapes on each metal
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

DBU = 0.001
GRID = 0.005

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

VDD = 1.8
SWING = 1.0

# Drawing rules in um (um2 for areas), keyed by SkyWater periphery rule name.
# LU.2 comes from the kit's Magic deck, where the latch-up limit is checked.
RULES = {
    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.7": 0.25,
    "poly.8": 0.13,
    # nitride poly cut
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # implants, nsdm and psdm alike
    "n/psd.1": 0.38,
    "n/psd.2": 0.38,
    "n/psd.5a": 0.125,
    "n/psd.5b": 0.125,
    "n/psd.7": 0.13,
    "n/psd.10a": 0.265,
    "n/psd.10b": 0.255,
    # licon
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.1,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,
    # met1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    # via
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # met2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    # via2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    # met3
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "m3.6": 0.24,
    # via3 landing and met4 area, for via stacks up to met4
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.4a": 0.24,
    # n-well
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # latch-up, longest distance from diffusion to a tap of the other type
    "LU.2": 15.0,
}

# routing pitch of the cell generators, a multiple of GRID
TRACK = 0.48

# For the own layout checks: the device layers by role, and the conductors from the first
# contact up, each with the cut that joins it to the one below. A via3 over capm lands on
# the MIM's top plate, not on met3 under it.
DEVICE_LAYERS = {"active": "diff", "tap": "tap", "poly": "poly", "well": "nwell", "n_implant": "nsdm",
                 "p_implant": "psdm"}
CONDUCTORS = (("licon", "li"), ("mcon", "met1"), ("via", "met2"), ("via2", "met3"), ("via3", "met4"),
              ("via4", "met5"))
TOP_PLATE = ("capm", "via3", "met4")

# The project's own guard ring rule, not a kit rule: a ring runs within this many um of an
# analog device's diffusion on two opposite sides, a tenth of LU.2's reach to any tap.
GUARD_REACH = 1.5

# MIM capacitor and upper-metal rules in um, keyed by SkyWater periphery rule
# name. capm.6 is a length-to-width ratio.
MIM_RULES = {
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.6": 20.0,
    "capm.8": 0.14,
    "via3.1": 0.2,
    "via3.2": 0.2,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.5b": 0.4,
    "m5.1": 1.6,
}
