# risprim

risprim is a Python library of analog layout primitives for the SKY130 (sky130A) and IHP SG13G2 process kits. Every primitive is a klayout.db generator that draws its own 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2) and emits a matching SPICE netlist through Hdl21. The library is proved by the 8-bit stimulus current DAC of a biphasic neural stimulator, a unary array of 255 sinks of 0.5 uA with a regulated-cascode output, built from the same generator code on both kits.

## 1 Use

Two commands build and check everything on a fresh machine.

| command | effect |
|---|---|
| `make` | creates `.venv` (Hdl21 with sky130-hdl21 and ihp-hdl21, klayout, numpy, pytest) and writes every layout, netlist and view of both kits into `build/` |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/`, and fails when any of them fails |

`.ci/run` installs the tools that are missing (apt packages included), runs `make venv`, `make` and `make test` with each step timed, and prints `signoff/pending`. It sets a temporary HOME when HOME is empty or unset. Other targets are `make pytest`, `make signoff`, `make signoff-NAME` for one configuration (for example `make signoff-primitives_sky130`) and `make budget` for the simulation budget of section 6.

## 2 Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It runs the kits' DRC decks (KLayout on both kits and Magic's full rules on SKY130), LVS with Magic and netgen, RC extraction, the benches of each configuration at its corners, and the faults, and compares the lock in `signoff/*.limits.toml` with the project's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the one list of unmet figures and unbuilt parts and is printed by CI.

The configurations are listed below.

| configuration | cells | state |
|---|---|---|
| primitives_sky130, primitives_sg13g2 | the primitive test cells of section 4 | drc, lvs and pex pass; mirror_ratio is open |
| idac_sky130, idac_sg13g2 | idac, idac_array (no layout yet) | every binding row and the loop-gain goal are open |
| comparator_sky130, comparator_sg13g2 | comparator (no layout yet) | open |

## 3 Kits and netlists

`risprim.kit.load("sky130")` and `load("sg13g2")` return a kit record with the layer numbers, the rule values named as the kits' decks name them, the contact stack (SKY130 has li1 between the contacts and metal1, SG13G2 contacts land on Metal1), the via stack and the device models. Any other name raises `KitError`. The generators in `risprim/draw` and `risprim/primitives` name no kit.

Netlists come from Hdl21 7.0.0 with sky130-hdl21 and ihp-hdl21 7.0.0, so no Jinja2 fallback is used. The SKY130 models read w and l as bare numbers in um, and the SG13G2 models read metres, so SKY130 sizes are written as plain numbers (`w='4' l='7.25'`) and SG13G2 sizes with the micro prefix (`w='3u' l='5.7u'`). `tests/test_netlist.py` holds both forms and simulates one device of 2 and 4 um on each kit, whose drain currents must differ by a factor of 2 within 5 %. On SKY130 every device line carries m and mult with the same value, because the model's mult only scales the mismatch.

## 4 Primitives

Each primitive returns a layout cell with its ports labelled on metal and a list of device lines from which the Hdl21 netlist is written, so both views come from one parameter record. The primitives built so far are listed below.

| primitive | module | test cells |
|---|---|---|
| MOS unit: fingers, gate strap, source strap on m1, drain strap on m2, body tap, optional shorted edge dummies | `risprim/primitives/mos.py` | NMOS and PMOS at 2/0.5 with one finger and 8/1 with four fingers, 6/1 NMOS with three fingers and dummies, 8/1 PMOS with four fingers and dummies |
| cascoded unit current source: MS over a substrate tap, optional cascode MK in the same diffusion, optional switches MWF, MWA and MWC | `risprim/primitives/unit_source.py` | `unit_array` (MS with the three switches), `unit_reference` (MS and MK) |

The unit sizes are the first cut of the plan: MS of 4/7.25 um on SKY130 (29 um2) and 3/5.7 um on SG13G2 (17.1 um2), switches of 0.42/1 um, and MK of the MS width at 1 um. The array form places the switch strip above MS, so that the unit decodes itself with NMOS switches alone and holds no n-well. Its size, as `signoff run` of the primitives configurations reported it, is given below.

| kit | unit_array bounding box | area | unit_reference area |
|---|---|---|---|
| sky130 | 8.20 x 6.73 um | 55.1 um2 | 52.0 um2 |
| sg13g2 | 6.92 x 5.93 um | 41.0 um2 | 38.8 um2 |

A 16 x 16 array with a dummy edge about 4 um wide and a guard ring meets the 40,000 um2 array_area row when the unit pitch is 11.8 um or less in both directions, so the units leave room for the row and column lines.

`tests/test_device_match.py` runs `signoff extract` on every test cell of both kits, which fails on any difference of wiring or size after parallel fingers are merged, and then holds the count of extracted devices, W and L within 1 % against the device lines, since LVS merges fingers.
