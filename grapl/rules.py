"""SKY130 design rule values used by the generators, in um, keyed by the kit's rule names."""

# Each entry names the deck that states it, and the rule-table test holds every value to
# that deck. The KLayout deck has no FEOL enclosure or gate-spacing rules, so those come
# from Magic's rules, which signoff also runs and which spell the diffusion rules
# diff/tap.N. Areas (li.6, m1.6, nsd.10b, psd.10b) are in um^2.
#
# Magic checks lvtn.3a, lvtn.3b, lvtn.9 and hvtp.4 from gate to gate, so its figures
# (0.36, 0.415, 0.74 and 0.36 um) add the gate enclosures lvtn.4b and hvtp.3 to the
# values kept here.
RULES = {
    # diffusion and tap
    "difftap.1": (0.15, "klayout"),
    "difftap.3": (0.27, "klayout"),
    "diff/tap.2": (0.42, "magic"),
    "diff/tap.4": (0.29, "magic"),
    "diff/tap.5": (0.40, "magic"),
    "diff/tap.8": (0.18, "magic"),
    "diff/tap.9": (0.34, "magic"),
    "diff/tap.10": (0.18, "magic"),
    "diff/tap.11": (0.13, "magic"),
    # poly
    "poly.1a": (0.15, "klayout"),
    "poly.2": (0.21, "klayout"),
    "poly.7": (0.25, "magic"),
    "poly.8": (0.13, "magic"),
    "poly.4": (0.075, "magic"),
    "poly.5": (0.055, "magic"),
    "poly.6": (0.30, "magic"),
    # licon
    "licon.1": (0.17, "magic"),
    "licon.2": (0.17, "klayout"),
    "licon.4": (0.09, "klayout"),
    "licon.5b": (0.06, "magic"),
    "licon.5a": (0.04, "magic"),
    "licon.5c": (0.06, "magic"),
    "licon.7": (0.12, "magic"),
    "licon.8": (0.05, "magic"),
    "licon.8a": (0.08, "magic"),
    "licon.11": (0.055, "magic"),
    "licon.9": (0.11, "magic"),
    "licon.14": (0.19, "magic"),
    # npc
    "npc.1": (0.27, "klayout"),
    "npc.2": (0.27, "klayout"),
    # li1
    "li.1": (0.17, "klayout"),
    "li.3": (0.17, "klayout"),
    "li.5": (0.08, "klayout"),
    "li.6": (0.0561, "klayout"),
    # mcon
    "ct.1_a": (0.17, "klayout"),
    "ct.1_b": (0.17, "klayout"),
    "ct.2": (0.19, "klayout"),
    # met1
    "m1.1": (0.14, "klayout"),
    "m1.2": (0.14, "klayout"),
    "791_m1.4": (0.03, "klayout"),
    "m1.5": (0.06, "klayout"),
    "m1.6": (0.083, "klayout"),
    # wells and implants
    "nwell.1": (0.84, "klayout"),
    "nwell.2a": (1.27, "klayout"),
    "nsdm.1": (0.38, "klayout"),
    "nsdm.2": (0.38, "klayout"),
    "psdm.1": (0.38, "klayout"),
    "psdm.2": (0.38, "klayout"),
    "nsd.5a": (0.125, "magic"),
    "psd.5a": (0.125, "magic"),
    "nsd.5b": (0.125, "magic"),
    "psd.5b": (0.125, "magic"),
    # Magic spells psd.5a this way in its licon.9 statement
    "psdm.5a": (0.125, "magic"),
    "nsd.10b": (0.07011, "magic"),
    "psd.10b": (0.07011, "magic"),
    "lvtn.1a": (0.38, "klayout"),
    "lvtn.2": (0.38, "klayout"),
    "lvtn.4b": (0.18, "magic"),
    "lvtn.3a": (0.18, "magic"),
    "lvtn.3b": (0.235, "magic"),
    "lvtn.9": (0.38, "magic"),
    "hvtp.1": (0.38, "klayout"),
    "hvtp.2": (0.38, "klayout"),
    # no statement of its own, only the lvtn.9 and hvtp.4 sums
    "hvtp.3": (0.18, "magic"),
    "hvtp.4": (0.18, "magic"),
}


def rule(name):
    return RULES[name][0]
