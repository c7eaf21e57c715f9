"""Kit design rules that the templates and the frame encode, in nanometres."""

RULES = {
    # diffusion
    "diff.width": 150,
    "diff.space": 270,
    "diff.extension": 250,  # diff beyond the gate, with a contact in it
    # poly
    "poly.width": 150,
    "poly.space": 210,
    "poly.endcap": 130,  # poly beyond diff
    "poly.diff_space": 75,
    # local interconnect contact
    "licon.size": 170,
    "licon.space": 170,
    "licon.diff_enclosure": 40,
    "licon.diff_enclosure_end": 60,  # on one of two opposite sides
    "licon.gate_space": 55,
    "licon.poly_enclosure": 50,
    "licon.poly_enclosure_end": 80,  # on one of two opposite sides
    "licon.poly_diff_space": 190,
    "npc.licon_enclosure": 100,
    "npc.width": 270,
    "npc.space": 270,
    # li1 and met1
    "li1.width": 170,
    "li1.space": 170,
    "li1.area": 56100,  # nm2
    "li1.licon_enclosure_end": 80,
    "mcon.size": 170,
    "mcon.space": 190,
    "met1.width": 140,
    "met1.space": 140,
    "met1.mcon_enclosure": 30,
    "met1.mcon_enclosure_end": 60,
    # implants and wells
    "sdm.diff_enclosure": 125,
    "sdm.width": 380,
    "nwell.pdiff_enclosure": 180,
    "nwell.ndiff_space": 340,
    "nwell.width": 840,
    "lvtn.space": 380,
    "lvtn.gate_enclosure": 180,
}
