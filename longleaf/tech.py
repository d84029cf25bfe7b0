KIT = "sky130A"
DBU = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "poly_res": (66, 13),
    "urpm": (79, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "capm2": (97, 44),
    "met5": (72, 20),
    "boundary": (235, 4),
}

# lengths in nm, areas in nm2
RULES = {
    # thick-oxide diffusion and tap
    "difftap.14": 290,      # width of diffusion of a 5 V device
    "difftap.1": 150,       # width of tap
    "difftap.15a": 300,     # spacing of 5 V diffusion
    "difftap.3": 270,       # spacing of tap to tap
    "difftap.15b": 370,     # spacing of n diffusion to p tap (also used for p diffusion to n tap)
    "difftap.17": 330,      # n-well enclosure of 5 V p diffusion
    "difftap.19": 330,      # n-well enclosure of 5 V n tap
    "difftap.22": 180,      # hvi enclosure of 5 V diffusion and tap
    "nwell.1": 840,         # width of n-well
    "nwell.8": 2000,        # spacing of 5 V n-wells
    "lu.reach": 14915,      # tap contact to diffusion, as Magic grows it for LU.2 and LU.3 (under 15 um)
    # gate
    "poly.1b": 500,         # length of a 5 V gate, also the model's least L
    "model.wmin": 420,      # least finger width of the g5v0d10v5 models
    "model.wbin": 20000,    # last width bin of the models, from here
    "model.wmax": 100000,   # to the widest finger of the libs.tech/ngspice models
    "model.lbin": 8000,     # last length bin of the models, from here
    "model.lmax": 20000,    # to the longest gate of the libs.tech/combined models
    "poly.2": 210,          # spacing of poly
    "poly.7": 250,          # diffusion extension past the gate
    "poly.8": 130,          # poly extension past diffusion
    # implants
    "nsd.1": 380,           # width of nsdm and psdm
    "nsd.2": 380,           # spacing of nsdm and psdm
    "nsd.5a": 125,          # implant enclosure of diffusion and tap
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvntm.1": 700,
    "hvntm.2": 700,
    "hvntm.3": 185,         # hvntm enclosure of 5 V n diffusion
    # contacts
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,         # diffusion enclosure of contact
    "licon.5c": 60,         # diffusion enclosure of contact in one direction
    "licon.7": 120,         # tap enclosure of contact in one direction
    "licon.8": 50,          # poly enclosure of contact
    "licon.8a": 80,         # poly enclosure of contact in one direction
    "licon.9": 235,         # poly contact to p diffusion (licon.14 gives 190 to n)
    "licon.11": 55,         # diffusion contact to gate
    "npc.5": 100,           # npc enclosure of poly contact
    # res_xhigh_po, head and contact as the kit's device generator draws them
    "rpo.lmin": 500,        # least body length of the models
    "rpo.head": 2080,       # poly head past the body
    "rpo.space": 480,       # poly spacing of segments, leaves npc.2 between their npc
    "licon.1b": 190,        # width of the resistor contact slot
    "licon.1c": 2000,       # length of the resistor contact slot
    "rpo.npc": 95,          # npc enclosure of the resistor poly
    "rpo.psdm": 110,        # psdm enclosure of the resistor poly
    "urpm.side": 290,       # urpm enclosure of the resistor poly across its width, keeps urpm.1a for one 0.69 um segment
    "urpm.end": 200,        # urpm enclosure of the heads
    "poly.9": 480,          # resistor poly to diffusion or tap
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,             # li enclosure of contact in one direction
    "li.6": 56100,          # area of li, nm2
    "ct.1": 170,            # mcon
    "ct.2": 190,
    # metal 1
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,           # met1 enclosure of mcon
    "met1.5": 60,           # met1 enclosure of mcon in one direction
    "met1.6": 83000,        # area of met1, nm2
    "met1.3ab": 280,        # spacing of met1 to met1 of 3 um or wider
    # via1 and metal 2
    "via.1a": 150,
    "via.2": 170,
    "via.5a": 85,           # met1 enclosure of via1 on two adjacent sides, taken on all four
    "met2.1": 140,
    "met2.2": 140,
    "met2.5": 85,           # met2 enclosure of via1 on two adjacent sides, taken on all four
    # via2 and metal 3
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4a": 85,          # met2 enclosure of via2, taken as on two adjacent sides
    "via2.5": 85,           # met3 enclosure of via2 on two adjacent sides, taken on all four
    "met3.1": 300,
    "met3.2": 300,
    "met3.3cd": 400,        # spacing of met3 to met3 of 3 um or wider
    "met3.6": 240000,       # area of met3, nm2
    # cap_mim_m3_1, the plate contact as the kit's device generator draws it
    "capm.1": 1000,         # least side of a unit
    "capm.6": 20000,        # largest side of a unit
    "capm.2b": 1200,        # spacing of bottom plates
    "capm.3": 140,          # met3 enclosure of capm
    "mim.plate": 200,       # met3 enclosure of capm as drawn
    "mim.via": 400,         # capm edge to the first via3 on it
    "mim.top": 195,         # capm edge to the top plate's met4
    "mim.strip": 1160,      # capm edge to the met4 strip on the bottom plate
    "mim.strip_width": 480,
    "mim.plate_end": 20,    # met3 past the met4 strip
    "via3.1": 200,
    "via3.2": 200,
    "m4.3": 65,             # met4 enclosure of via3
    "via3.4": 60,           # met3 enclosure of via3
    "via3.5": 90,           # met3 enclosure of via3 on two adjacent sides, taken on all four
    "capm.2a": 840,         # spacing of capm
    "capm.5": 140,          # capm to a via3 off it
    "m4.1": 300,
    "m4.2": 300,
    "m4.5ab": 400,          # spacing of met4 to met4 of 3 um or wider
    # cap_mim_m3_2 over the met4 top plate
    "cap2m.2a": 840,        # spacing of capm2
    "cap2m.3": 140,         # met4 enclosure of capm2
    "cap2m.4": 200,         # capm2 enclosure of via4
    "cap2m.5": 200,         # capm2 to a via4 off it
    "cap2m.11": 1340,       # capm2 to met4 of another net, as Magic checks it
    "cap2m.2b": 1200,       # spacing of met4 bottom plates of capm2
    "via4.1": 800,
    "via4.2": 800,
    "via4.4": 190,          # met4 enclosure of via4
    "m5.3": 310,            # met5 enclosure of via4
    "m5.1": 1600,           # width of met5
    "m5.2": 1600,
    "capm.11": 1340,        # capm to met3 of another net, as Magic checks it
}


def rule(name):
    return RULES[name]


def um(value):
    """Micrometres to nanometres on the kit's grid; off-grid values are refused."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{value!r} is not a length in um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{value} um is not on the {GRID} nm grid")
    return nm


def ceil_grid(length):
    """A length in nm rounded up to the grid."""
    return -(-int(length + 0.999) // GRID) * GRID


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}, only {KIT} is supported")
