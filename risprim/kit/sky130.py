# ------------------------------------------------------------------
# sky130.py: SKY130 layers, rules and 5 V devices
# ------------------------------------------------------------------

from risprim.kit import Cut, Device, Kit

# ------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------

LAYERS = {
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "m1":       (68, 20),
    "via1":     (68, 44),
    "m2":       (69, 20),
    "via2":     (69, 44),
    "m3":       (70, 20),
    "via3":     (70, 44),
    "m4":       (71, 20),
    "via4":     (71, 44),
    "m5":       (72, 20),
    "nwell":    (64, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "hvi":      (75, 20),
    "hvntm":    (125, 20),
    "npc":      (95, 20),
    "boundary": (235, 4),
}

PINS = {
    "li": ((67, 16), (67, 5)),
    "m1": ((68, 16), (68, 5)),
    "m2": ((69, 16), (69, 5)),
    "m3": ((70, 16), (70, 5)),
    "m4": ((71, 16), (71, 5)),
}

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
# Names follow the SKY130 periphery rules; the MV values are the ones
# that Magic's full rule set applies to thick-oxide devices.

RULES = {
    "difftap.14":  0.29,    # MV diffusion width
    "difftap.15a": 0.30,    # MV diffusion spacing
    "difftap.15b": 0.37,    # MV N-diffusion to MV P-tap
    "difftap.17":  0.33,    # N-well overlap of MV P-diffusion
    "difftap.19":  0.33,    # N-well overlap of MV N-tap
    "difftap.9":   0.34,    # N-diffusion to N-well
    "difftap.20":  0.76,    # MV diffusion in N-well to P-tap
    "poly.1b":     0.50,    # MV gate length
    "poly.2":      0.21,
    "poly.4":      0.075,   # poly to diffusion
    "poly.7":      0.25,    # MV diffusion overhang of gate
    "poly.8":      0.13,    # poly endcap
    "licon.1":     0.17,
    "licon.2":     0.17,
    "licon.5a":    0.04,    # diffusion enclosure of licon
    "licon.5c":    0.06,    # diffusion enclosure of licon, one pair of sides
    "licon.7":     0.12,    # tap enclosure of licon, one direction
    "licon.8":     0.05,    # poly enclosure of licon
    "licon.8a":    0.08,    # poly enclosure of licon, one pair of sides
    "licon.11":    0.055,   # licon on diffusion to gate
    "licon.14":    0.19,    # licon on poly to diffusion
    "licon.9":     0.235,   # licon on poly to P-diffusion, with psdm.5a
    "licon.15":    0.11,    # npc enclosure of licon on poly
    "li.1":        0.17,
    "li.3":        0.17,
    "li.5":        0.08,    # li enclosure of licon, two adjacent sides
    "li.6":        0.0561,
    "ct.1":        0.17,
    "ct.2":        0.19,
    "m1.1":        0.14,
    "m1.2":        0.14,
    "m1.4":        0.03,
    "m1.5":        0.06,    # m1 enclosure of mcon, two adjacent sides
    "m1.6":        0.083,
    "via.1a":      0.15,
    "via.2":       0.17,
    "via.4a":      0.055,
    "via.5a":      0.085,
    "m2.1":        0.14,
    "m2.2":        0.14,
    "m2.4":        0.055,
    "m2.5":        0.085,
    "m2.6":        0.0676,
    "m3.2":        0.30,
    "nsd.10b":     0.0701,  # tap area
    "nsdm.enc":    0.125,
    "psdm.1":      0.38,    # psdm and nsdm spacing
    "hvi.1":       0.60,
    "hvi.enc":     0.185,   # hvi enclosure of MV diffusion and tap
    "hvntm.1":     0.70,
    "hvntm.3":     0.185,   # hvntm enclosure of MV N-diffusion
    "hvntm.4":     0.185,   # hvntm to N-diffusion outside it
    "hvntm.5":     0.185,   # hvntm to P-diffusion
    "nwell.1":     0.84,
    "LU.2":        15.0,    # N-diffusion to P-tap
    "LU.3":        15.0,    # P-diffusion to N-tap
}

# ------------------------------------------------------------------
# Drawing values
# ------------------------------------------------------------------
# ring_space keeps a tap ring, or a dummy edge, far enough from the
# diffusion beside it that the implants over both keep their spacing.

GEOMETRY = {
    "contact":               RULES["licon.1"],
    "contact_space":         RULES["licon.2"],
    "diff_contact_enclosure": RULES["licon.5c"],
    "tap_contact_enclosure": RULES["licon.7"],
    "contact_gate_space":    0.06,
    "poly_contact_enclosure": RULES["licon.8a"],
    "poly_contact_diff_space": RULES["licon.9"],
    "poly_endcap":           RULES["poly.8"],
    "poly_space":            RULES["poly.2"],
    "poly_diff_space":       RULES["poly.4"],
    "diff_overhang":         RULES["poly.7"],
    "diff_min_width":        RULES["difftap.14"],
    "diff_space":            RULES["difftap.15a"],
    "diff_tap_space":        0.38,
    "tap_width":             RULES["licon.1"] + 2 * RULES["licon.7"],
    "well_diff_space":       RULES["difftap.9"],
    "well_enclosure":        RULES["difftap.17"],
    "oxide_enclosure":       RULES["hvi.enc"],
    "npc_enclosure":         0.10,
    "tap_distance":          RULES["LU.2"],
    "m1_space":              RULES["m1.2"],
    "m2_space":              RULES["m2.2"],
    "m3_space":              RULES["m3.2"],
    "ring_space":            2 * RULES["nsdm.enc"] + RULES["psdm.1"],
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

IMPLANT = RULES["nsdm.enc"]
NTIP = RULES["hvntm.3"]

DEVICES = {
    "nmos": Device(model="sky130_fd_pr__nfet_g5v0d10v5", well="",
                   diffusion="diff",
                   implants=(("nsdm", IMPLANT, IMPLANT), ("hvntm", NTIP, NTIP)),
                   tap="tap", tap_implants=(("psdm", IMPLANT, IMPLANT),),
                   min_l=0.50, min_w=0.42),
    "pmos": Device(model="sky130_fd_pr__pfet_g5v0d10v5", well="nwell",
                   diffusion="diff", implants=(("psdm", IMPLANT, IMPLANT),),
                   tap="tap", tap_implants=(("nsdm", IMPLANT, IMPLANT),),
                   min_l=0.50, min_w=0.42),
}

# ------------------------------------------------------------------
# Array unit
# ------------------------------------------------------------------
# MS at 2/12 um runs at gm/ID near 7.2 /V at 0.5 uA, which gives a
# unit mismatch of 1.24 % in 200 samples (python -m risprim.sizing.matching).

UNIT = {"source_w": 2.0, "source_l": 12.0, "cascode_l": 1.0,
        "switch_w": 0.42, "switch_l": 1.0}

# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------
# Pelgrom coefficients, A_VT in mV um and A_beta in % um, each from the
# model parameter named beside it. The hand figure leaves out the
# models' oxide-thickness term (sw_mm_tox_hv, commented out in the 5 V
# devices of this kit version); the models give no current factor.

MISMATCH = {
    "nmos": (8.2, 0.0),     # sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5
    "pmos": (12.0, 0.0),    # sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5
}

KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    dbu=0.001,
    grid=0.005,
    layers=LAYERS,
    pins=PINS,
    stack=(
        Cut("licon", "li", size=0.17, space=0.17, side=0.0, end=0.08, width=0.17,
            area=RULES["li.6"]),
        Cut("mcon", "m1", size=0.17, space=0.19, side=0.03, end=0.06, width=0.14,
            area=RULES["m1.6"]),
    ),
    vias=(
        Cut("via1", "m2", size=0.15, space=0.17, side=0.055, end=0.085, width=0.14,
            area=RULES["m2.6"],
            below_side=0.055, below_end=0.085),
        Cut("via2", "m3", size=0.20, space=0.20, side=0.065, end=0.065, width=0.30,
            area=0.24,
            below_side=0.04, below_end=0.085),
        Cut("via3", "m4", size=0.20, space=0.20, side=0.065, end=0.065, width=0.30,
            area=0.24,
            below_side=0.06, below_end=0.09),
    ),
    rules=RULES,
    geometry=GEOMETRY,
    devices=DEVICES,
    size_scale=1.0,
    thick_oxide="hvi",
    unit=UNIT,
    mismatch=MISMATCH,
)
