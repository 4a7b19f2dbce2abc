# ------------------------------------------------------------------
# sg13g2.py: IHP SG13G2 layers, rules and 3.3 V devices
# ------------------------------------------------------------------

from risprim.kit import Cut, Device, Kit

# ------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------

LAYERS = {
    "activ":       (1, 0),
    "poly":        (5, 0),
    "cont":        (6, 0),
    "m1":          (8, 0),
    "via1":        (19, 0),
    "m2":          (10, 0),
    "via2":        (29, 0),
    "m3":          (30, 0),
    "via3":        (49, 0),
    "m4":          (50, 0),
    "via4":        (66, 0),
    "m5":          (67, 0),
    "nwell":       (31, 0),
    "psd":         (14, 0),
    "thickgateox": (44, 0),
    "boundary":    (189, 4),
}

PINS = {
    "m1": ((8, 2), (8, 25)),
    "m2": ((10, 2), (10, 25)),
    "m3": ((30, 2), (30, 25)),
    "m4": ((50, 2), (50, 25)),
}

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
# Values of the kit's KLayout deck (sg13g2_tech_default.json).

RULES = {
    "Act.a":  0.15,
    "Act.b":  0.21,
    "Gat.a3": 0.45,     # HV NMOS gate length
    "Gat.a4": 0.40,     # HV PMOS gate length
    "Gat.b":  0.18,
    "Gat.c":  0.18,     # poly endcap
    "Gat.d":  0.07,     # poly to Activ
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.c":  0.07,     # Activ enclosure of Cont
    "Cnt.d":  0.07,     # GatPoly enclosure of Cont
    "Cnt.e":  0.14,     # Cont on GatPoly to Activ
    "Cnt.f":  0.11,     # Cont on Activ to GatPoly
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.c":   0.0,
    "M1.c1":  0.05,
    "M1.d":   0.09,
    "V1.a":   0.19,
    "V1.b":   0.22,
    "V1.c":   0.01,
    "V1.c1":  0.05,
    "Mn.a":   0.20,
    "Mn.b":   0.21,
    "Mn.c":   0.005,
    "Mn.c1":  0.05,
    "Mn.d":   0.144,
    "pSD.b":  0.31,     # pSD spacing
    "pSD.c":  0.18,     # pSD enclosure of P+ Activ
    "pSD.d":  0.18,     # pSD to N+ Activ
    "pSD.i1": 0.40,     # pSD enclosure of a thick-oxide PMOS gate
    "NW.c1":  0.62,     # NWell enclosure of thick-oxide P+ Activ
    "NW.d1":  0.62,     # NWell to thick-oxide N+ Activ
    "NW.e1":  0.62,     # NWell enclosure of thick-oxide NWell tie
    "TGO.a":  0.27,     # ThickGateOx enclosure of Activ
    "TGO.f":  0.86,
    "LU.a":   20.0,
}

# ------------------------------------------------------------------
# Drawing values
# ------------------------------------------------------------------
# ring_space keeps a tap ring, or a dummy edge, far enough from the
# diffusion beside it that the implants over both keep their spacing.

GEOMETRY = {
    "contact":                RULES["Cnt.a"],
    "contact_space":          RULES["Cnt.b"],
    "diff_contact_enclosure": RULES["Cnt.c"],
    "tap_contact_enclosure":  RULES["Cnt.c"],
    "contact_gate_space":     RULES["Cnt.f"],
    "poly_contact_enclosure": RULES["Cnt.d"],
    "poly_contact_diff_space": RULES["Cnt.e"],
    "poly_endcap":            RULES["Gat.c"],
    "poly_space":             RULES["Gat.b"],
    "poly_diff_space":        RULES["Gat.d"],
    "diff_overhang":          RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"],
    "diff_min_width":         RULES["Act.a"],
    "diff_space":             RULES["Act.b"],
    "diff_tap_space":         0.62,
    "tap_width":              RULES["Cnt.a"] + 2 * RULES["Cnt.c"],
    "well_diff_space":        RULES["NW.d1"],
    "well_enclosure":         RULES["NW.c1"],
    "oxide_enclosure":        RULES["TGO.a"],
    "npc_enclosure":          0.0,
    "tap_distance":           RULES["LU.a"],
    "m1_space":               RULES["M1.b"],
    "m2_space":               RULES["Mn.b"],
    "m3_space":               RULES["Mn.b"],
    "ring_space":             2 * RULES["pSD.c"] + RULES["pSD.b"],
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

PSD = RULES["pSD.c"]

DEVICES = {
    "nmos": Device(model="sg13_hv_nmos", well="",
                   diffusion="activ", implants=(),
                   tap="activ", tap_implants=(("psd", PSD, PSD),),
                   min_l=RULES["Gat.a3"], min_w=0.30),
    "pmos": Device(model="sg13_hv_pmos", well="nwell",
                   diffusion="activ", implants=(("psd", PSD, RULES["pSD.i1"]),),
                   tap="activ", tap_implants=(),
                   min_l=RULES["Gat.a4"], min_w=0.30),
}

# ------------------------------------------------------------------
# Array unit
# ------------------------------------------------------------------
# MS at 2/10 um runs at gm/ID near 7.4 /V at 0.5 uA, which gives a
# unit mismatch of 1.22 % in 200 samples (python -m risprim.sizing.matching).

UNIT = {"source_w": 2.0, "source_l": 10.0, "cascode_l": 1.0,
        "switch_w": 0.42, "switch_l": 1.0}

# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------
# Pelgrom coefficients, A_VT in mV um and A_beta in % um, each from the
# model parameters named beside it (threshold, then mobility factor).

MISMATCH = {
    "nmos": (7.0, 0.5),     # sg13g2_hv_nmos_delvto_mm, sg13g2_hv_nmos_factuo_mm
    "pmos": (4.5, 0.4),     # sg13g2_hv_pmos_delvto_mm, sg13g2_hv_pmos_factuo_mm
}

KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    dbu=0.001,
    grid=0.005,
    layers=LAYERS,
    pins=PINS,
    stack=(
        Cut("cont", "m1", size=RULES["Cnt.a"], space=RULES["Cnt.b"],
            side=RULES["M1.c"], end=RULES["M1.c1"], width=RULES["M1.a"],
            area=RULES["M1.d"]),
    ),
    vias=(
        Cut("via1", "m2", size=RULES["V1.a"], space=RULES["V1.b"],
            side=RULES["Mn.c"], end=RULES["Mn.c1"], width=RULES["Mn.a"],
            area=RULES["Mn.d"],
            below_side=RULES["V1.c"], below_end=RULES["V1.c1"]),
        Cut("via2", "m3", size=RULES["V1.a"], space=RULES["V1.b"],
            side=RULES["Mn.c"], end=RULES["Mn.c1"], width=RULES["Mn.a"],
            area=RULES["Mn.d"],
            below_side=RULES["Mn.c"], below_end=RULES["Mn.c1"]),
        Cut("via3", "m4", size=RULES["V1.a"], space=RULES["V1.b"],
            side=RULES["Mn.c"], end=RULES["Mn.c1"], width=RULES["Mn.a"],
            area=RULES["Mn.d"],
            below_side=RULES["Mn.c"], below_end=RULES["Mn.c1"]),
    ),
    rules=RULES,
    geometry=GEOMETRY,
    devices=DEVICES,
    size_scale=1e6,
    thick_oxide="thickgateox",
    unit=UNIT,
    mismatch=MISMATCH,
)
