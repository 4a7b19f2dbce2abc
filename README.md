# risprim

risprim is a Python library of analog layout primitives for the SKY130 (sky130A) and IHP SG13G2 process kits. Every primitive is a klayout.db generator that draws its own 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2) and emits a matching SPICE netlist through Hdl21. The library is proved by the 8-bit stimulus current DAC of a biphasic neural stimulator, a unary array of 255 sinks of 0.5 uA with a regulated-cascode output, built from the same generator code on both kits.

## 1 Use

Two commands build and check everything on a fresh machine. Both need PDK_ROOT to name the folder that holds the kits (sky130A and ihp-sg13g2), as the machine sets it, and stop with a message where it is unset.

| command | effect |
|---|---|
| `make` | creates `.venv` (Hdl21 with sky130-hdl21 and ihp-hdl21, klayout, numpy, pytest) and writes every layout and netlist of both kits into `build/` |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/`, and fails when any of them fails |

`.ci/run` installs the tools that are missing (apt packages included), runs `make venv`, `make layouts` and `make test` with each step timed, and prints `signoff/pending`. It sets a temporary HOME when HOME is empty or unset. Other targets are `make pytest`, `make signoff`, `make signoff-NAME` for one configuration (for example `make signoff-primitives_sky130`), `make budget` and `make setup-budget` for the simulation budget of section 7, `make tables` for the gm/ID tables of section 8, `make trust` for the studies of the IDAC's DC solutions in section 9.4, `make codes-rc` for the codes bench on the RC-extracted array at the three corners (section 6), `make blocks-rc` for the drawn blocks against their schematic (section 9.6), `make solutions` for the stored operating points that the benches start from and `make nodesets` for the benches run from them and from scratch (section 9.7). Each step prints its wall time and the user and system CPU time of all its processes.

## 2 Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It runs the kits' DRC decks (KLayout on both kits and Magic's full rules on SKY130), LVS with Magic and netgen, RC extraction, the benches of each configuration at its corners, and the faults, and compares the locked limits in `signoff/*.limits.toml` with the shared lock. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the one list of unmet figures and unbuilt parts and is printed by CI.

The configurations are listed below, with the verdicts of `make signoff` on the build of the last commit.

| configuration | cells | verdict |
|---|---|---|
| primitives_sky130, primitives_sg13g2 | the 15 test cells of section 4 | PASS |
| idac_sky130, idac_sg13g2 | idac_array, idac_bias, idac_amplifier, idac_cascode, idac_replica; idac (schematic, no layout yet) | OPEN: every row of section 9 is held to the schematic and waits for the layout; the drawn cells pass drc, lvs and pex |
| comparator_sky130, comparator_sg13g2 | comparator (no layout yet) | OPEN |

## 3 Kits and netlists

`risprim.kit.load("sky130")` and `load("sg13g2")` return a kit record with the layer numbers, the rule values named as the kits' decks name them, the contact stack (SKY130 has li1 between the contacts and metal1, SG13G2 contacts land on Metal1), the via stack to metal4, the device models and the first sizes of the array unit. Any other name raises `KitError`. The generators in `risprim/draw` and `risprim/primitives` name no kit, which `tests/test_kits.py` holds.

Netlists come from Hdl21 7.0.0 with sky130-hdl21 and ihp-hdl21 7.0.0, so the Jinja2 fallback is not used. The SKY130 models read w and l in um and the SG13G2 models read metres, so SKY130 sizes are written as plain numbers (`w=4 l=7.25`) and SG13G2 sizes with the micro prefix (`w=3u l=5.7u`). Every instance parameter is written as a bare number by a small subclass of Hdl21's SPICE netlister, which refuses any value that is not a number. Hdl21's own writer quotes every value, and its SKY130 defaults for the diffusion areas, perimeters and squares are expressions (`ad='int((nf+1)/2) * w/nf * 0.29'`), which ngspice evaluates one instance at a time at a cost that grows with the square of the device count. `risprim.netlist` therefore works out ad, as, pd, ps, nrd and nrs of every SKY130 device from the kit's formulas at nf = 1 (0.29 w, 2 (w + 0.29) and 0.29 / w). The flattener of the benches refuses a quoted parameter, so no flat netlist of a bench holds one. The set-up cost of both forms is measured in section 7. A SKY130 device of several fingers is written as one finger's width with m and mult both set to the finger count. Written with nf, a wide device falls into another model bin than its fingers do: w=16 nf=8 carried 7 % more current than eight devices of w=2 at VGS = VDS = 0.9 V (an ngspice op of both at tt), while the extracted layout holds one device per finger. mult equals m because the model's mult only scales the mismatch. SG13G2 devices keep ng, which its PSP models scale exactly (the same op gave equal currents). `tests/test_netlist.py` holds both forms and simulates one device of 2 and 4 um on each kit, whose currents must differ by a factor of 2 within 5 %.

## 4 Primitives

Each primitive returns a layout cell with its ports labelled on metal and the device lines from which the Hdl21 netlist is written, so both views come from one parameter record. The primitives and their test cells are listed below. Every test cell passes drc, lvs and pex on both kits.

| primitive | module | test cells |
|---|---|---|
| MOS unit: fingers, gate strap, source strap on m1, drain strap on m2, body tap, optional shorted edge dummies | `mos.py` | NMOS and PMOS 2/0.5 with one finger and 8/1 with four fingers, 6/1 NMOS with three fingers and dummies, 8/1 PMOS with four fingers and dummies |
| cascoded unit current source: MS over a substrate tap with the cascode MK in its diffusion, or the array tile of section 5 | `unit_source.py` | `unit_reference` (MS and MK), `unit_array` (the array tile) |
| guard ring: closed p-tap ring, or n-tap ring in an n-well | `guard_ring.py` | 8/1 NMOS in a p ring, 8/1 PMOS in an n ring |
| dummy edge: dummy gates about 4 um deep around a core, every terminal on VSS | `dummy_edge.py` | `unit_array_edge` (one array tile inside the dummy edge and a p ring) |
| common-centroid differential pair: ABBA in one row or a cross-quad in two rows, two-finger units, end dummies, common source | `diff_pair.py` | `pair_abba_n`, `pair_cross_p` (4/1 units) |
| ratioed mirror: reference and output units in a palindrome, so that both centroids sit at the middle, with end dummies | `mirror.py` | `mirror_1to4` (4/2 units) |
| array placer with its router | `placer.py`, `placement.py` | `idac_array` |
| reference row: unit sources drawn as the array's MS, with or without the cascode MK, one dummy unit at each end | `unit_source.py` | in `idac_bias` and `idac_replica` |
| block assembly: parts in rows, joined on m3 risers and m4 net tracks (section 9.6) | `assembly.py` | `idac_bias`, `idac_amplifier`, `idac_cascode`, `idac_replica` |

The mirror bench (`benches/mirror.sp`) feeds 2 uA into the reference of `mirror_1to4`, holds the output at the reference's drain voltage and prints the deviation from the drawn ratio. `signoff sim signoff/primitives_KIT.toml mirror --corner C` on the extracted cells gave the figures below against the 1 % limit of the mirror_ratio row.

| corner | sky130 | sg13g2 |
|---|---|---|
| tt | 0.011 % | 0.00016 % |
| ss_hot_low | 0.0085 % | 0.00013 % |
| ff_cold_high | 0.014 % | 0.00017 % |

The figure is systematic only, since the row is judged without mismatch. `tests/test_mirror_bench.py` runs the same deck on a mirror drawn 2:10, where the hand calculation gives 100 (5 / 4 - 1) = 25 %, and holds the bench's figure within 0.5 % of it on both kits.

`tests/test_device_match.py` runs `signoff extract` on every test cell of both kits, which fails on any difference of wiring or size after parallel fingers are merged, and then holds the count of extracted devices and each one's W and L within 1 % against the device lines, since LVS merges fingers.

## 5 Unit array

The array holds 255 switched units and one spare site on a 16 x 16 core, the dummy edge, a p-tap guard ring, and its own routing. Each unit is a tile: MS over its own substrate tap, the VBN strap, and above it one switch strip N0, C, M, A, X, F, N1 (MWC joins N0 and M, MWA joins M and X, MWF joins X and N1), so the unit decodes itself with NMOS switches alone and holds no n-well. N1 sits straight above the MS drain. The gate pads rise on m1 to four m2 row tracks (F and A of the row that owns the left half of the physical row, then of the right half), C and X rise to m3 column tracks, and VBN runs on m2 across every row. MS is 2/12 um on sky130 and 2/10 um on sg13g2, sized for its mismatch in section 8.

The thermometer decoding uses rows and columns. Unit 16 i + j + 1 belongs to decoded row i and decoded column j, and turns on when its row is full (F_i) or its row is active (A_i) and its column is on (C_j). Decoded column j sits in physical column 7 - j / 2 for even j and 8 + (j - 1) / 2 for odd j, so each C line is one vertical wire. Decoded row i puts its even units in the left half of physical row r_i and its odd units in the right half of row 15 - r_i, with r_i taken from the centre out (7, 8, 6, 9 and so on). Units 2m + 1 and 2m + 2 of every row then sit point-symmetrically about the centre, and a linear gradient in any direction cancels pair by pair. F_15 and C_15 are never asserted and are tied to VSS, so site 256 never conducts. A left channel of m3 lines joins each row line's two half rows, the C lines leave at the bottom, the X columns join on an m3 bar at the top, the VSS columns on an m4 bar at the bottom, and VBN on an m3 line at the right. The router and the instance nets of the netlist both take the half rows of each row line from `row_lines(sites)` and the column of each C line from `column_lines(sites)` in `placer.py`, so the drawn wiring and the netlist always follow the placer's sites together.

VSS is drawn as a tree, so that the array extracts to a small RC network (section 7). Each tile's tap is an island of two contacts under its VSS via stack, MS's source joins it on m1, and the stack rises to a 1 um m3 column that runs the height of the core. The sixteen columns end on a 4 um m4 bar below the array, which carries the full-scale current to the VSS pin at its middle. Contact runs of MS and of its VBN strap hold two cuts, those of the dummy edge one, and the guard ring is contacted in pairs every 8 um, because every further cut adds nodes to the extracted network while none of these carries more than 8 uA. The tap rows of the first build, which abutted across the array and were contacted at every pitch, extracted to 166,936 resistors on sky130 with MS at its present size (section 7).

The array's size, as `signoff run` of the primitives configurations reported it, is given below.

| kit | tile pitch (x by y) | tile area | idac_array area |
|---|---|---|---|
| sky130 | 13.98 x 7.135 um | 99.7 um2 | 34,044 um2 |
| sg13g2 | 11.99 x 7.575 um | 90.8 um2 | 30,358 um2 |

Both meet the 40,000 um2 array_area stretch row, which the idac configurations measure.

Three own checks guard the array, and all are product code with tests in `tests/`.

`python -m risprim.checks.wiring_order build/KIT/gds/idac_array.gds --kit KIT` reads the switching order from the drawn array. It extracts the GDS with KLayout's MOS4 device extractor over the layers, contacts and vias of the kit record, names the nets from the labels of the top cell, and finds every unit from its MS (gate on VBN) and the three switches on MS's drain. The gates of MWF, MWA and MWC give the unit's F, A and C lines, and with them its index 16 i + j + 1, where an F or C gate on VSS stands for line 15. The check fails when a switch or a label is missing, when the F and A lines of a unit disagree, or when the indices are not 1 to 256 once each. Reading and deriving the order took 0.18 s on the sky130 array and 0.10 s on the sg13g2 array, and the whole command about 0.5 s.

`python -m risprim.checks.gradient_inl --kit KIT --gds build/KIT/gds/idac_array.gds` applies the stated threshold gradient of 0.05 mV/um at every angle from 0 to 165 deg in 15 deg steps to the centres of the MS channels in the drawn switching order, turns each unit's threshold shift into a current error through MS's gm/ID at 0.5 uA from the tt table of section 8 (7.17 /V on sky130 and 7.44 /V on sg13g2), and reports the largest end-point INL over every code and angle. The built arrays give the figures below against 0.5 LSB.

| kit | largest INL | angle |
|---|---|---|
| sky130 | 0.047 LSB | 135 deg |
| sg13g2 | 0.048 LSB | 120 deg |

`tests/test_gradient_inl.py` holds the table's gm/ID within 5 % of a DC sweep of MS at 0.5 uA and VDS = 0.45 V. Units in row-major order at a 12 um pitch and gm/ID = 10 /V give 1.66 LSB at 30 deg and 3.05 LSB at 90 deg. The test compares the signed INL at code 128 of row-major order under a gradient along y with the hand figure +N E / 4 (E = 0.045, N = 256, giving 2.88 LSB) within 10 %.

`python -m risprim.checks.ring_closure build/KIT/gds/idac_array.gds --kit KIT` merges the p-tap diffusion and counts the pieces whose hole holds all channel diffusion, dummy edge included. The array must have exactly one, and the units' own tap rows never count.

The faults of the array are [[fault]] entries of the primitives configurations, each of which rebuilds the layouts of its kit. Their figures, from the check run on a patched copy of the tree, are listed below.

| fault | patch | check that fails | sky130 | sg13g2 |
|---|---|---|---|---|
| sequential_placement | the placer orders the units row by row | gradient_inl | 1.30 LSB at 90 deg | 1.43 LSB at 90 deg |
| misrouted_rows | `row_lines()` joins decoded row i to both halves of physical row i | gradient_inl | 1.30 LSB at 90 deg | 1.43 LSB at 90 deg |
| guard_ring_deleted | the guard ring is left out, every unit's tap kept | ring_closure | no ring | no ring |

Both faulty arrays switch sequentially by rows, so they give the same figure along y. At 30 deg the check gives 0.77 and 0.82 LSB for sequential_placement and 0.67 and 0.73 LSB for misrouted_rows (sky130 and sg13g2), so the full sweep of angles is what catches them with margin. With misrouted_rows the netlist takes the same map as the wiring, so LVS stays clean (`signoff extract` matched idac_array on both kits) and the placer's own sites keep the common-centroid order.

## 6 CI time

CI must end within 60 minutes on a machine that may have two cores, so the whole of `.ci/run` may take at most 90 CPU minutes. Every step of `.ci/run` and every sign-off configuration prints its wall time and the user and system time of all its processes. A run on a fresh clone of commit e79123e, whose IDAC benches start their operating points from stored solutions (section 9.7) and whose codes bench runs in runs on both kits (section 9.1), with an empty HOME and held to two cores, passed in 30.4 minutes of wall time while the other six cores were nearly idle, and gave the first two columns below. A run on a fresh clone of commit d3a10e1, with the drawn blocks of section 9.6 in both idac configurations, with an empty HOME and held to two cores (`env -i PATH=$PATH PDK_ROOT=$PDK_ROOT HOME= CI=true taskset -c 0,1 bash .ci/run`) while the other six cores were nearly idle, passed in 29.6 minutes of wall time and gave the times below. Beside them stand the same command on commit 1e7a214, while a few short simulations used the other six cores, and on commit 5a21798, while simulations used the other six, the run on 755c6f6 on 6 cores and the run on 06c43ad with quoted netlists.

| step or configuration | CPU, e79123e, 2 cores | wall, e79123e | CPU, d3a10e1, 2 cores | wall, d3a10e1 | CPU, 1e7a214, 2 cores | CPU, 5a21798, 2 cores | CPU, 755c6f6 | CPU, 06c43ad |
|---|---|---|---|---|---|---|---|---|
| venv (pip install) | 0.38 min | 24 s | 0.46 min | 29 s | 0.39 min | 0.53 min | 0.56 min | 0.49 min |
| layouts | 0.05 min | 3 s | 0.06 min | 3 s | 0.03 min | 0.05 min | 0.05 min | 0.05 min |
| pytest | 15.6 min (667 tests, 4 listed misses) | 938 s | 8.75 min (647 tests, 4 listed misses) | 528 s | 7.44 min (558 tests, 4 listed misses) | 9.38 min (531 tests) | 9.97 min (517 tests) | 7.25 min (355 tests) |
| signoff primitives_sky130 | 0.80 min | 50 s | 0.70 min | 42 s | 0.76 min | 1.04 min | 1.04 min | 1.08 min |
| signoff primitives_sg13g2 | 0.85 min | 50 s | 0.70 min | 45 s | 0.81 min | 1.16 min | 1.15 min | 1.21 min |
| signoff idac_sky130 | 12.0 min | 716 s | 17.7 min | 1,067 s | 16.0 min | 24.0 min | 28.9 min | 69.4 min |
| signoff idac_sg13g2 | 14.8 min | 807 s | 21.0 min | 1,166 s | 20.2 min | 28.0 min | 37.9 min | 32.3 min |
| signoff comparator_sky130 and comparator_sg13g2 | 0.03 min | 3 s | 0.02 min | 2 s | 0.02 min | 0.03 min | 0.02 min | 0.03 min |
| signoff, all six, kits side by side | 28.4 min | 858 s | 40.2 min | 1,212 s | 37.9 min | 54.3 min | 69.1 min | 104.0 min |
| total | 44.5 min | 30.4 min | 49.5 min | 29.6 min | 45.7 min | 64.3 min | 79.7 min | 111.8 min |

The run on e79123e fits the 90 CPU minutes with 45 to spare. Its idac_sky130 fell by 5.7 CPU minutes against d3a10e1, because the codes bench runs in runs of DC sweeps instead of the staircase (section 9.1), and its idac_sg13g2 by 6.2, because every operating point of its supply, compliance, loop, step and units benches takes about 34 Newton iterations instead of about 1,000 and the compliance sweep no longer falls back (section 9.7). pytest grew by 6.9 minutes, most of it in the freshness solves of the 21 stored points at the six kits and corners (`python -m risprim.measure.points fresh` took 80 CPU s for one SG13G2 corner with 18 points); the durations of single tests were not taken in this run. The same command on commit b041e87, before the codes bench ran in runs and with 4 stored points, took 46.0 CPU minutes and 28.8 minutes of wall time (pytest 10.9, idac_sky130 19.6, idac_sg13g2 13.3), and on commit 49d736c, before the compliance bench swept down, 47.6 and 30.0 (idac_sg13g2 14.5, idac_sky130 19.2, pytest 11.6). In the run on b041e87 idac_sky130 had risen by 1.9 minutes against d3a10e1, within the spread of the same work between runs (below): on the sky130 schematic a point from scratch costs only about 2 s beside a model load of about 7 s, and a deck that moves its nodesets to a second point loads again. In that run pytest had grown by 2.2 minutes, with four stored points, and the units bench from far-off nodesets takes about 20 s.

The run on d3a10e1 fits the 90 CPU minutes with 40 to spare and the 60 minutes of wall time with 30, so risprim:budget:ci_time stays out of `signoff/pending`. The same command on commit 85c4bcd, whose code differs from d3a10e1 only by dead code removed, passed in 35.3 minutes of wall time and 59.4 CPU minutes (pytest 10.2, idac_sky130 21.5, idac_sg13g2 25.4, all six configurations 48.5), every step about a fifth slower with the other cores as idle as before, so the budget carries that spread as well. Against 1e7a214 the drawn blocks added 3.8 CPU minutes: pytest gained the device match of the eight block cells, the block benches and the assembly tests (89 tests, 1.3 minutes), and each idac configuration runs drc, lvs and pex on four more cells.

The run on 1e7a214 fitted the 90 CPU minutes with 44 to spare. The benches of 1e7a214 cost slightly more than those of 5a21798 (the step bench solves one more operating point, pytest gained 27 tests and the two recovery runs of `tests/test_bias.py`), so the fall of 19 CPU minutes is most likely the load beside the run: the run on 5a21798 shared the machine with six simulations, this one with at most two. The two causes were not measured apart, and the figures of 5a21798 are the ones to budget on.

idac_sg13g2 fell from 37.9 to 28.0 CPU minutes with the two-part codes bench of section 9.1, and idac_sky130, whose benches did not change, from 28.9 to 24.0, which is within the spread that the load beside a run gives (below).

The bare-number netlists and Spectre compatibility (section 9.4) took idac_sky130 from 69.4 to 28.9 CPU minutes. idac_sg13g2 rose from 32.3 to 37.9: its set-up gained nothing from bare numbers (section 7), and its supply deck took 40.8 s with the sign-off start-up file and 44.7 s with the kit's own, so the rise was not traced to a change of this tree. A run of the same configuration on a clone of d14b553 took 27.2 CPU minutes while other simulations shared the machine, so the CPU time of the same work moves by up to a quarter with the load beside it. An earlier run on commit f265a9a, whose tests still ran sky130 without a start-up file outside signoff, took 88.6 CPU minutes (pytest 12.6, idac_sky130 31.1, idac_sg13g2 41.4) in 23.8 minutes on 8 cores. pytest grew by 162 tests, of which the trust sweeps and the floating-node operating points of `tests/test_trust.py` take about 2.3 minutes. Its slowest tests are the rout and codes hand tests of `tests/test_idac_hand.py` (101 s and 46 s in a pytest run with `--durations`). The run fits the 90 CPU minutes with 10 to spare. The same command on commit 6aac7fe, where the trust studies call the common ngspice runner, passed in 70.6 CPU minutes and 20.4 minutes of wall time (pytest 9.4, idac_sky130 25.3, idac_sg13g2 33.4, all six configurations 60.6). A run of commit f265a9a held to two cores (`taskset -c 0,1`, the same command otherwise) while another `.ci/run` used the other six passed in 46.8 minutes of wall time and 80.0 CPU minutes (pytest 15.1, idac_sky130 26.6, idac_sg13g2 35.3, all six configurations 64.2), inside the 60 minutes, so risprim:budget:ci_time is met and its row has left `signoff/pending`. The same commit took 88.6 CPU minutes on 8 shared cores, so the CPU time also grows with the number of busy cores.

The same benches will run on the extracted IDAC. The step, units and supply benches were run once at tt on a netlist of the IDAC whose array is the RC-extracted idac_array (8,502 resistors on sky130 from the idac_sky130 sign-off run, 6,460 on SG13G2 from `build/extracted/idac_array.spice`), each with signoff's own header and one thread, beside the schematic netlist (build of commit 2e4ff70). The CPU seconds per run are given below.

| bench | sky130 schematic | sky130 RC array | sg13g2 schematic | sg13g2 RC array |
|---|---|---|---|---|
| step | 59 s | 219 s | 36 s | 303 s |
| units, one sample | 46 s | 104 s | 17 s | 133 s |
| supply | 59 s | 161 s | 30 s | 258 s |

The codes bench of commit 70b4464 was run the same way at tt on the same RC-array netlists (working tree of this version, while a `.ci/run` shared the machine). On sky130 its staircase had not ended when ngspice's 3,000 s time-out stopped it, after 2,585 CPU seconds, against about 360 on the schematic: more than seven times the schematic, and more than 2 hours for the three corners. On SG13G2 the DC sweep, run after `split_lines` learned to cut a line at the one piece the decoder drives, found no operating point at code 1 after 2,215 CPU seconds: ngspice reported a singular matrix at the node between the two series switches of an off unit (`xarray.xu16_m`) and at inner nodes of the extracted devices, and gmin stepping, source stepping and the transient operating point all failed. So on the RC array neither kit's codes bench is usable as it stands; the extracted IDAC of the layout issue has to be brought to converge first.

The codes bench of this tree (section 9.1), which drops the capacitors and the resistors that carry no DC current, was run at the three corners on the same RC-array netlists of this tree's build, through `code_staircase` and `parted_sweep` in scratch folders with the corner's model section, temperature and supply, four runs at a time on the 8-core machine. On sky130 the staircase ended at every corner, in 572, 534 and 551 CPU seconds at tt, ss_hot_low and ff_cold_high, against 376 on the schematic at tt and against the goal of 180 a corner, with drift_lsb of 0.00054, 0.00042 and 0.00049 LSB. Its figures there were inl 0.036, 0.029 and 0.045 LSB, dnl 0.0088, 0.0094 and 0.0084 LSB, full scale 128.08, 128.01 and 128.25 uA and zero code 0.59, 5.97 and 0.42 nA. The staircase is a transient, so dropping the wiring capacitors changes how each code settles but not where; drift_lsb shows that every code had settled. Against operating points of the whole RC-array netlist from scratch (decoder, capacitors and every resistor kept, `cold_currents` at tt, 372 CPU s for the six codes), the staircase on the contracted netlist differed by 1.0e-6, 1.2e-6, 1.3e-8, 0.00070, 0.00098 and 1.7e-7 LSB at codes 0, 1, 15, 16, 128 and 255, within the 0.001 LSB asked but with little room at code 128, where the staircase's own drift (0.00054 LSB at worst) is of the same size. On SG13G2 the two-part sweep ended at tt in 148 CPU seconds, against 113 on the schematic and within the goal of 180, with 2 fallbacks and 23.5 Newton iterations a point; its figures there were inl 0.070 LSB, dnl 0.0030 LSB, full scale 129.86 uA and zero code 0.0014 nA, against 0.0019 LSB, 0.0020 LSB, 130.02 uA and 0.0014 nA on the schematic. At ss_hot_low and ff_cold_high the same runs were stopped by their 40-minute time-out, and a second run at tt, the codes bench of the comparison with the whole netlist (`python -m risprim.measure.trust ... --array ... --cold`), had not ended after 30 minutes when it was stopped. Code 1 finds no operating point from scratch on this netlist, so a code whose point falls back to one from scratch can end in ngspice's transient operating point, which on the RC array runs for tens of minutes; which codes fell back in these runs was not traced. The SG13G2 RC array's codes figures therefore stand at tt alone, from one run, and the comparison with the whole netlist was not made on SG13G2. Later runs confirmed it. The deck of the ss_hot_low run, run again in parts with its output kept, solved the three lead-in points at code 4 from scratch in 832 Newton iterations. Its full sweep, from scratch at its first point, then fell back to gmin stepping at four more points and at a fifth through true gmin and source stepping to the transient operating point, where the run's 40-minute time-out stopped it. In the bias study of section 9.5 the codes bench at tt on the same RC array did not end within about 17 minutes for any of five biases. The codes bench on the SG13G2 RC array is therefore not usable yet.

The RC array multiplies the cost of each Newton iteration rather than their number (6 to 105 % more iterations). Scaled to 40 units samples and three corners of the step and supply benches, with the codes bench at the CPU seconds above (sky130 1,657 s for the three corners, SG13G2 444 s if its other corners cost what tt did), the two idac configurations would need about 116 and 124 CPU minutes after extraction, before the loop and compliance benches, which were not run on the RC array: about 240 CPU minutes for the IDAC alone, nearly three times the limit. The 40 units samples are about two thirds of it (4,160 and 5,320 CPU s). The budget therefore has to be met by cheaper benches (the ways of the plan's section 9) before the layout's benches enter CI, and the projection is not a measured run of the whole table. On the RC array at tt, settle_us rose from 1.50 to 1.67 us on sky130 and from 1.37 to 1.51 us on SG13G2, and vbn_jump_mv from 136 to 184 mV on sky130. In the bias study of section 9.5, six to eight runs at a time, the step bench with its operating point at code 255 took 181 to 254 CPU s a corner on the sky130 RC array and 265 to 390 on SG13G2, and the supply bench 70 to 146 and 155 to 242 CPU s, for the five biases and three corners.

With the stored operating points of section 9.7 one sample of the units bench on the IDAC whose idac_array is RC-extracted (the idac_array of the sign-off runs of commit 8a97118, 8,502 resistors on sky130 and 6,460 on SG13G2) took 10.5 CPU s on sky130 and 10.6 on SG13G2, against 28.4 and 82.9 from scratch. These were runs of `python -m risprim.measure.points compare --bench units` as `make nodesets` calls it, with sign-off's header of mismatch sample 1 and one thread, on the 8-core machine beside other simulations. The operating point took 24 and 36 Newton iterations without a fallback, against 348 and 911 from scratch through gmin stepping, and every unit current agreed with the run from scratch within 2e-8 LSB. The 40 samples of the units bench would so take 7.0 and 7.1 CPU minutes a kit after extraction, against 70 to 90 before. A first run, before the benches that start from nodesets took vntol = 1e-8 V (section 9.7), took 8.3 and 9.2 CPU s.

The other benches were run once from their nodesets at tt on the same netlists (`python -m risprim.measure.points compare --seeded` for SG13G2, and with the runs from scratch beside them for sky130), before the benches that start from nodesets took vntol = 1e-8 V, and took the CPU seconds below. On sky130 the supply, loop and step benches from scratch took 73.4, 318.6 and 151.8 CPU s and gave the same figures within 0.15 of their limits (vbn_jump_mv 0.0015 mV apart). On SG13G2 the loop bench from scratch stopped at its 900 s time-out. The compliance bench was first run with its sweep up from 0.4 V in 50 mV steps, which took 116.2 CPU s on sky130 and 320.9 on SG13G2, most of it in the two points of the sweep that fell back (section 9.7), and then with the sweep down from 1.65 V in 10 mV steps that the bench now runs.

| bench | sky130 RC array | SG13G2 RC array |
|---|---|---|
| supply | 24.1 s | 23.0 s |
| compliance | 57.7 s | 34.8 s |
| loop | 158.2 s | 223.5 s |
| step | 110.9 s | 158.9 s |
| units, one sample | 10.5 s | 10.6 s |

The whole table after extraction is projected from these as the four benches at three corners, 40 units samples and the codes bench at three corners. With the codes bench at the staircase's 1,657 CPU s for the three corners above, sky130 came to 17.5 + 7.0 + 27.6 = 52 CPU minutes, and SG13G2, with its codes bench at the goal of 180 s a corner, to 22.0 + 7.1 + 9 = 38 minutes, about 90 for the two idac configurations' benches alone. With the codes bench in runs (section 9.1, 311 CPU s for the three corners on sky130 and 306 on SG13G2) that falls to 30 and 34 minutes, about 64, and with the rest of CI (about 13 CPU minutes in the run on b041e87, besides the idac configurations' drc, lvs and pex) to within the 90 allowed. The loop bench is then the largest item; the loop bench spends most of its time in the AC analyses of the RC netlist. This projection is not a measured run of the table.

## 7 Simulation budget

Every ngspice run loads the models, and the benches of the IDAC will run on extracted netlists of about 1,300 devices. The figures below were measured on the 8-core machine with one thread per ngspice run. The load and sweep rows come from `benches/budget/budget.py RUNDIR --repeat 3` with a scratch run folder outside the repository (median of three runs, one after another), on a flat stand-in of 255 units and 16 reference units (1,036 devices, a distinct W per device) whose code is swept by `dc vcode 0 255 1`. The extracted rows come from `benches/budget/standin_array.py KIT`, which lays out 256 array tiles unrouted, `signoff extract build/budget/KIT/standin.toml standin` (RC extraction, 1,024 devices) and `benches/budget/standin_sweep.py KIT build/budget/KIT`, which ran both kits at once.

| figure | sky130 | sg13g2 |
|---|---|---|
| model load, tt or mismatch section | 9.2 to 9.7 s | 0.1 s |
| 256-point sweep of the stand-in, Sparse | 64 s | 31 s |
| the same, KLU | 44 s | 22 s |
| the same, KLU, reltol 1e-5 | 33 s | 30 s |
| op at code 255 in the mismatch section, KLU | 8.2 s | 5.8 s |
| RC extraction of the 1,024-device stand-in layout | 70 s | 40 s |
| 256-point sweep of that RC netlist, Sparse | 632 s | 325 s |
| the same, KLU | 124 s | 50 s |

KLU is selected with `.options klu`. The same decks ran up to 1.9 times faster or slower between two runs of the driver 25 minutes apart, so each figure carries that spread.

The sweep of a netlist that Magic extracted with R and C cost about three times that of the plain stand-in on sky130 with KLU, and ten times without it, so every bench of the IDAC must use KLU. The projection below scales the driver's per-run costs by that measured factor (3 on sky130, 2.3 on sg13g2) and by 1.3 for the IDAC's larger netlist, with the run counts of the plan. The step bench is costed at 8,000 Newton iterations, which is not measured.

| group, per kit | runs | sky130 CPU min | sg13g2 CPU min |
|---|---|---|---|
| IDAC benches at 3 corners (codes, compliance, loop, step, supply) | 15 | 27 | 30 |
| Monte Carlo, units at tt | 40 | 10 | 5 |
| faults, with two re-extractions | 12 | 22 | 10 |
| comparator | 23 | 4 | 1 |
| total | 90 | 63 | 46 |

With the kits side by side on two cores, and the build, pytest and the extractions of section 6 added, a 2-core CI would take about 70 to 80 minutes, over the 60-minute limit. On 8 cores it would take about 20 minutes. The way out is a cheaper bench and not fewer rows, for example INL and DNL at every corner from one operating point that reads each unit's current, with the full 256-code sweep kept at tt. This projection was made on the stand-in before the routed array was drawn lean, and it stays open as risprim:budget:ci_time until the benches of the IDAC are timed.

The routed array itself is timed by `benches/budget/array_op.py RUNDIR`, which runs `signoff extract` on idac_array of each kit and one operating point of that RC netlist at code 255, with signoff's own start-up file and model header (taken from the tt run of the mirror bench, so the primitives configurations must have run first) and KLU. X is held at 0.45 V, every decoder line at 3.3 V or 0 V, and VBN comes from a diode-connected MS fed with 0.5 uA. The times below are the wall time of the ngspice run, model load included, on the 8-core machine while other work ran beside it. The VSS rise is the largest voltage of any VSS piece above the VSS pin.

| figure | sky130 | sg13g2 |
|---|---|---|
| resistors in the RC netlist | 8,502 | 6,460 |
| on VSS | 4,058 | 2,627 |
| on X | 1,213 | 752 |
| on VBN | 733 | 741 |
| on each F, A or C line | 27 to 33 | 29 to 35 |
| operating point at code 255 | 6.5 to 7.8 s | 12.6 s |
| Newton iterations of that point | 11 | 92 |
| full-scale current | 125.6 uA | 126.5 uA |
| largest VSS rise | 0.169 mV | 0.174 mV |

The same study on the array as first routed, with MS already at its present size, gave 166,936 resistors (161,221 on VSS), a 0.312 mV VSS rise and a 27 s operating point on sky130, and 12,520 resistors (8,687 on VSS), a 0.514 mV rise and 22 s on sg13g2. A hand sum of the VSS rise on sky130 gives 0.15 mV against the 0.169 mV simulated: 0.047 mV along the m4 bar to the farthest column (47 mOhm/sq, 8 uA per column), 0.022 mV up a 1 um m3 column, 0.027 mV in a column's via3 and 0.052 mV in the two source contacts and the vias of one unit (the resistances of Magic's sky130 extraction rules). The sg13g2 operating point needs 92 Newton iterations from its default start, against 11 on sky130, so the IDAC's DC benches on sg13g2 should start from a node set or the previous solution.

The full-scale current is 1.5 % under 255 times 0.5 uA because the diode-connected reference sits at VDS = VGS, near 1 V, while the array's MS see about 0.44 V.

The set-up of the IDAC's netlist is timed by `make setup-budget` (`benches/budget/setup.py --kit KIT --loop RUNDIR`). It flattens the IDAC in the bare form of the build and in Hdl21's quoted form, runs one operating point of each at code 255 and tt on one thread with the kit's sign-off start-up lines and the configuration's `[spice] init`, and fails unless the supply currents agree to 7 digits. With `--loop` it also runs the loop bench at code 1 on both forms, because DC currents cannot show a wrong junction area or perimeter. One run on this tree, while other simulations shared the machine, gave the figures below (CPU seconds of the ngspice process).

| figure | sky130 quoted | sky130 bare | sg13g2 quoted | sg13g2 bare |
|---|---|---|---|---|
| whole run | 62.4 s | 13.9 s | 17.3 s | 18.5 s |
| model load | 7.2 s | 8.1 s | 0.1 s | 0.1 s |
| parameter expansion | 53.7 s | 3.9 s | 3.7 s | 4.1 s |
| operating point | 2.5 s | 2.5 s | 13.7 s | 14.6 s |
| supply current | 20.169116918 uA | 20.169116541 uA | 20.288029129 uA | 20.288029129 uA |
| phase margin at code 1 | 81.887580 deg | 81.887571 deg | 84.666226 deg | 84.666226 deg |
| loop gain at code 1 | 69.983257 dB | 69.983293 dB | 78.629584 dB | 78.629584 dB |

The bare form sets the sky130 IDAC up 4.5 times faster. SG13G2's quoted values were plain numbers (`'3u'`), which cost nothing measurable. The small sky130 differences come from the choice of model bin for devices on a bin edge (section 9.4).

## 8 Sizing

`make tables` writes the gm/ID tables, `risprim/sizing/tables/KIT/DEVICE_CORNER.csv` for both kits, both 5 V devices and the corners tt (27 C), ss_hot_low (ss, 125 C) and ff_cold_high (ff, -40 C). Each comes from one ngspice run (`python -m risprim.sizing.tables --kit KIT --device nmos|pmos --corner CORNER`) that sweeps one finger of 2 um over VGS from 0.2 to 2.0 V in 20 mV steps at VDS 0.1, 0.45, 1.65 and 2.5 V and at L from the device's shortest (0.5 um on sky130, 0.45 and 0.4 um on sg13g2) through 1, 2, 4, 8, 10, 12 and 16 um; the PMOS is swept from its source at the top and written in magnitudes. A row holds L, VDS, VGS, ID per um of W, gm/ID, gds/ID, VDSAT and VT. The twelve runs take about 11 s at four at a time, and a second `make tables` rewrites every table byte for byte. The tables were written again with the start-up lines of section 9.4, which changed 45 of their lines in the last printed digit. The 2.5 V column, for M1 of the bias whose drain sits on VDD (section 9.5), was added in commit 0c0d779; the rows of the three lower columns stayed the same byte for byte, and `tests/test_sizing.py` holds every lookup from 0.1 to 1.65 V unchanged on tables cut back to those columns.

`risprim.sizing.size(kit, device, corner, current, l, vds, gm_id=... or overdrive=...)` returns W with the VGS, gm/ID, gm, gds, VDSAT and VT that come with it, and `operating_point(kit, device, corner, current, w, l, vds)` the same record for a given W. L must be one of the table's lengths and VDS lie within its columns. gm/ID falls with VGS only above its weak-inversion peak, and sky130's long devices show a shallow bump near 18 /V, so a gm/ID target is looked up only on the top run of VGS where gm/ID falls strictly. `tests/test_sizing.py` sizes an NMOS for 10 uA at gm/ID = 10 /V, L = 1 um and VDS = 0.45 V and holds a direct ngspice operating point of that W within 3 % in ID and gm/ID; it met both within 0.5 %. Between the VDS columns the figures are coarse: sized at VDS = 0.3 V, a device carried 5 to 17 % more current than asked.

`python -m risprim.sizing.matching --kit KIT [--samples 200] [--seed 1]` runs MS of the array unit (2/12 um on sky130, 2/10 um on sg13g2) at 0.5 uA and VDS = 0.45 V in the kit's mismatch section, every copy drawing its own mismatch, and compares the spread of the currents with Pelgrom's figure from the kit's coefficients (`Kit.mismatch`) and gm/ID from the tt table. It also finds MS's VDS and VDSAT under its switches MWC and MWA fed from X = 0.45 V at ss_hot_low, and fails above 1.5 % or under a 50 mV margin. With 200 samples and seed 1 it gave the figures below.

| figure | sky130 | sg13g2 |
|---|---|---|
| gm/ID of MS at tt | 7.17 /V | 7.44 /V |
| unit sigma, simulated | 1.24 % | 1.22 % |
| Pelgrom figure | 1.20 % | 1.17 % |
| VDS and VDSAT of MS at ss_hot_low | 0.427 and 0.269 V | 0.434 and 0.272 V |
| margin | 158 mV | 162 mV |
| run time | 14 s | 1 s |

## 9 IDAC on its schematic

The IDAC is built as an Hdl21 netlist from one parameter record per kit (`risprim/blocks/idac/params.py`), written by `make` to `build/KIT/spice/idac.spice`. The top cell has no layout yet; the array and the bias, amplifier, cascode and replica are drawn as cells of their own (sections 5 and 9.6), and the netlist of each drawn block is written from its drawn parts. Its blocks are listed below.

| block | subcircuit | contents |
|---|---|---|
| bias | idac_bias | IREF into the diode MN0, mirrored through MN1 and the cascoded PMOS diode MP0 to VBP; MP1 (3 uA, cascoded from VCP) and the diode M1R (1 uA from MP4) into the reference of 8 unit sources MSR under their cascodes MKR in wide-swing form, whose gate is VBR; the source follower M1 (4 uA over the sink MNF) that copies VBR onto the array's VBN; diodes for VBC (2 uA), VCN and VCP (1 uA each) |
| amplifier | idac_amplifier | PMOS input pair M1 (VREF) and M2 (X) on a 2 uA tail, folding sinks MN3 and MN4 (2 uA each, gate on IREF), NMOS cascodes, wide-swing PMOS cascode load, and the MOS capacitor MCC (48/16 um) on VG |
| cascode | idac_cascode | MC, 8 fingers of 5 um at the shortest length, from IOUT to X |
| replica | idac_replica | MCR (W scaled by 4/255) over four unit sources and a held-on switch, and the switches MIX and MIR that move the amplifier's inverting input from X to the replica while ZERO is high |
| decoder | idac_decoder | 84 static CMOS gates (inverters, NAND2, NOR2, OAI21) on the 5 V devices, 1/0.5 um NMOS and 2/0.5 um PMOS, giving F_0 to F_14, A_0 to A_15, C_0 to C_14, ZERO and ZERO_B from D0 to D7 |
| array | idac_array | the placed array of section 5 |

VREF is the reference's own MS drain node, so X and the reference's drains sit at the same voltage and the array copies the reference at equal VDS. The follower that drives VBN was chosen over stiffer references by the study of section 9.5. The VBC diode is sized from the tables for 0.45 V at tt. VREF then tracks MS's overdrive over the corners: 0.44 V at tt, 0.57 V at ss_hot_low and 0.35 V at ff_cold_high on sky130, and 0.44, 0.53 and 0.38 V on SG13G2 (operating points at code 255 of the IDAC without its decoder, from scratch decks run during the design and not kept in the repository). Every branch is mirrored from IREF, and the supply current adds up by hand to 22 uA: IREF, 2 uA for VBP, 4 uA for the reference, 4 uA for the follower, 2 uA for VBC, 1 uA each for VCN and VCP, 2 uA of tail, 2 uA returned by the load and 2 uA in the replica.

`python -m risprim.blocks.idac.report --kit KIT` prints W, L, multiplicity, ID, gm/ID and VDS minus VDSAT of every device at the three corners, at code 255 with IOUT held at 0.5 V and at 1.65 V (six operating points per kit, two at a time; 2.7 min on SG13G2). The devices that set the IDAC's behaviour are given below at tt and 1.65 V (run on commit 2e4ff70, the reference row on commit a345dcb and the follower row on commit 2a9214a). The margins at the other corners stay above 40 mV for every device in saturation at 1.65 V; at 0.5 V MC is in triode and the amplifier's output devices leave saturation as VG rises towards VDD, as intended.

| device | sky130 W/L, m | ID | gm/ID | VDS - VDSAT | sg13g2 W/L, m | ID | gm/ID | VDS - VDSAT |
|---|---|---|---|---|---|---|---|---|
| array MS | 2/12, 1 | 0.503 uA | 7.1 /V | 216 mV | 2/10, 1 | 0.510 uA | 7.4 /V | 204 mV |
| reference MSR | 2/12, 8 | 4.02 uA | 7.1 /V | 222 mV | 2/10, 8 | 4.08 uA | 7.4 /V | 209 mV |
| follower M1 | 12.65/4, 4 | 4.00 uA | 17.9 /V | 2164 mV | 12.65/4, 4 | 4.01 uA | 16.7 /V | 2352 mV |
| MC | 40/0.5, 8 fingers | 128.2 uA | 12.8 /V | 1114 mV | 40/0.45, 8 fingers | 130.0 uA | 12.0 /V | 1045 mV |
| tail MT | 14.3/8, 2 | 2.10 uA | 10.3 /V | 1238 mV | 19.8/8, 2 | 2.05 uA | 9.8 /V | 1381 mV |
| pair M1, M2 | 9.2/2 | 1.05 uA | 14.0 /V | 1504 mV | 12.15/2 | 1.02 uA | 13.8 /V | 1358 mV |
| folding sinks MN3, MN4 | 5.65/8, 2 | 1.95 uA | 10.3 /V | 124 mV | 7/8, 2 | 1.97 uA | 10.2 /V | 78 mV |
| NMOS cascodes MN5, MN6 | 1.5/1 | 0.90 uA | 15.2 /V | 1063 mV | 1.55/1 | 0.95 uA | 15.3 /V | 878 mV |
| load MP5, MP6 | 4/4 | 0.90 uA | 8.3 /V | 43 mV | 5.55/4 | 0.95 uA | 8.1 /V | 109 mV |
| PMOS cascodes MP7, MP8 | 3.55/1 | 0.90 uA | 15.0 /V | 856 mV | 5.75/1 | 0.95 uA | 14.3 /V | 441 mV |

The load devices of sky130 keep only 43 to 53 mV over the three corners, because VCP's diode is sized for an overdrive step of 0.45 V on both kits.

### 9.1 Benches

The benches are in `benches/idac/`, and every one is a command bench that writes its own deck. Each drives VDD from the corner's supply, pushes 2 uA into IREF, holds IOUT with a voltage source (the sink current is minus its current) and drives D0 to D7 at 0 V or VDD. The compliance bench selects KLU and reltol = 1e-5, the step bench KLU, Gear integration and the default tolerances, and the others KLU, reltol = 1e-6 and abstol = 1e-15. Every operating point that a bench other than codes solves starts from nodesets of a stored solution at its own code and output voltage (section 9.7), and the bench prints newton_POINT and fallbacks_POINT for each one, for example newton_code255.

| bench | kind | what it runs | figures |
|---|---|---|---|
| codes | command, `codes.py` | all 256 codes on the flat netlist with its capacitors and the resistors that carry no DC current dropped: the decoder alone in one DC sweep of the codes, then the IDAC without its decoder, its F, A, C, ZERO and ZERO_B lines held at the decoder's levels, in 20 runs (codes 0, 1, 2 to 3, 4 to 7 and 8 to 15, then one run a row), each one DC sweep whose first point starts from the nodesets of a stored solution at its own code (KLU, reltol = 1e-6, abstol = 1e-15, itl2 = 100) | inl_lsb, dnl_lsb, full_scale_ua, zero_na, fallbacks, newton_per_point, newton_run_most, rail_excess_v, decoder_error_v |
| compliance | command, `compliance.py` | code 255, the output admittance at 1 Hz at 1.65 V, then IOUT swept from 1.65 V down to 0.45 V in 10 mV steps | deviation_pct, rout_mohm, fallbacks_sweep |
| loop | command, `loop.py` | finds MC as the device on IOUT, cuts its gate, inserts a Tian probe, AC from 1 Hz to 10 GHz at codes 1, 16 and 255 | pm_deg, dc_gain_db, ugb_mhz (smallest of the codes, and each code's own) |
| step | command, `step.py` | transient from the code-0 operating point, D0 to D7 to VDD at 100 ns with 1 ns edges, 3 us, Gear integration, largest step 5 ns, then the operating point at code 255 in the same run | settle_us (against that operating point), final_gap_lsb, vg_jump_mv, vbn_jump_mv |
| supply | command, `supply.py` | operating points at codes 0 and 255 | overhead_ua, headroom_mv |
| units | command, `units.py` | one operating point at code 255 per mismatch sample, a 0 V source at every array MS, each unit's thermometer index from the F, A and C lines on its switch gates (`risprim.checks.wiring_order`) | inl_lsb, unit_count, sigma_pct |

The step bench reads settling against the operating point at code 255 that the same run solves after the transient, and fails when the record's last sample lies more than 0.1 LSB from it (final_gap_lsb), because a record cut short reads a slow tail of VBN as settled. The design review (R25) estimated that, read against its own last sample, the 16-unit reference at ss_hot_low would read about 0.08 us early. The record runs 2.9 us past the edge, and its largest step of 5 ns is a quarter of a percent of the 2 us limit. VG's shift (vg_jump_mv) is also taken against that operating point.

Both kits' codes benches now solve the codes in runs (`risprim.measure.codes.code_runs`). The decoder is solved apart, as below, and the rest of the IDAC holds its lines at the decoder's levels. Code 0 is one run and code 1 another, codes 2 to 15 are three runs that double in length, and each row of 16 codes from code 16 on is one more, so no sweep steps across a row change. At the low codes each code changes the output current by a large share, and one run of codes 1 to 15 took about 100 Newton iterations a point on both kits and fell back once on the SG13G2 RC array at ss_hot_low. Each run is one DC sweep of the source that counts the points, and its first point starts from the nodesets of the stored solution at its own code (section 9.7), which `make solutions` now solves at codes 0, 1, 2, 4, 8, 16, 32 and so on to 240. Before each run but the first, `alterparam` and `reset` move the nodesets to its code. The sweep runs without noopiter, because ngspice solves the first point of a sweep through its operating-point routine when the first Newton run fails, and noopiter would send that point straight to gmin stepping instead of Newton from the nodesets. fallbacks counts the notes of gmin or source stepping, newton_per_point is the Newton iterations of all runs over the 256 codes, and newton_run_most the largest mean of one run. ngspice gives each point of a DC sweep at least 100 iterations before it falls back to a Newton run from the start (nodesets included), so a point of more than 50 iterations leaves no note, and the runs' totals bound only their means. The earlier methods are described below: the SG13G2 sweep of one walk from code 4, which the step study of `make trust` still runs, and the sky130 staircase, which is gone.

On the IDAC whose idac_array is the RC-extracted one of the sign-off runs of commit 8a97118, the runs gave the figures below at every corner of both kits (`make codes-rc`, which calls `python -m risprim.measure.trust ... --codes`, run with the stored solutions and the options of this tree, six runs at a time on the 8-core machine). No point fell back. The goal of 3 CPU minutes a corner is met at every corner. The goal of 50 Newton iterations a point is not shown: the worst run's mean is under it on SG13G2 at tt and ff_cold_high only, on sky130 the runs of the low codes (2 to 15) took about 100 a point, and a point of such a run took its 100 iterations from its neighbour and then about 25 from the nodesets without a note. Each corner was run once.

| kit | corner | CPU s | fallbacks | Newton iterations a point | worst run, a point | inl_lsb | dnl_lsb | full_scale_ua | zero_na |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt | 93.5 | 0 | 26.6 | 102.8 | 0.0354 | 0.0080 | 127.96 | 0.598 |
| sky130 | ss_hot_low | 128.4 | 0 | 48.7 | 116.2 | 0.0286 | 0.0086 | 127.72 | 6.09 |
| sky130 | ff_cold_high | 89.4 | 0 | 26.0 | 103.8 | 0.0438 | 0.0077 | 128.47 | 0.418 |
| sg13g2 | tt | 103.7 | 0 | 18.3 | 39 | 0.0702 | 0.0030 | 130.06 | 0.0014 |
| sg13g2 | ss_hot_low | 108.3 | 0 | 19.5 | 88 | 0.0567 | 0.0030 | 128.35 | 0.402 |
| sg13g2 | ff_cold_high | 93.8 | 0 | 7.6 | 46 | 0.0812 | 0.0028 | 132.49 | 0.0003 |

On the sky130 schematic at tt the runs gave inl 0.00780 and dnl 0.00780 LSB in 72 CPU s, against 0.00873 and 0.00923 LSB from the staircase in the sign-off run of commit 8a97118 and about 376 CPU s. The full scale and zero-code currents agreed within 0.01 nA, so the staircase, read at the end of each 8 us step, was off by about 0.001 LSB in its code steps. On the SG13G2 schematic at tt the runs gave the same inl, dnl, full scale and zero code as the walk of the sign-off run to four digits (0.00185 and 0.00197 LSB). The comparison with the whole RC netlist from scratch at codes 0, 1, 15, 16, 128 and 255, the comparison with the schematic at every code, the units bench against the codes of the same sample on the RC array and the tie switch were not run for the runs; they stay open for the codes bench's issue.

The goal of 50 Newton iterations a point cannot be shown through ngspice's own iteration limits. A DC sweep of a diode behind 1 kOhm from 0 to 40 V in steps of 20 V took 25 Newton iterations for its three points, without a fallback, under itl1 and itl2 of 1, 2, 3, 4 and 100 alike (ngspice 45), so neither option bounds the iterations of a point there. To see which points fail their Newton run, the runs were repeated with noopiter, which sends such a point straight to gmin stepping and leaves its note in the log (scratch scripts on the RC arrays of commit 8a97118, one run each). Their figures are below; inl, dnl, full scale and zero code equalled those of the table above to the digits printed.

| kit | corner | CPU s | points that failed their Newton run | Newton iterations a point |
|---|---|---|---|---|
| sky130 | tt | 119.3 | 38 | 62.6 |
| sg13g2 | tt | 90.2 | 0 | 18.3 |
| sg13g2 | ss_hot_low | 94.9 | 1 | 22.4 |
| sg13g2 | ff_cold_high | 81.7 | 0 | 7.6 |

On sky130 the second and third point of every run failed, and three more in the runs of codes 4 to 15. The second point failed in the same way on the sky130 schematic in a sweep from code 32 whose second point moved the lines by 1e-9 of the step to code 33, again with the lines held by plain voltage sources that did not move at all, and again without nodesets, so on the sky130 models the second and third point of a DC sweep fail their Newton run whatever the step. With maxord = 1 only the second point failed. The bench without noopiter solves such a point again from the nodesets, with no note, which is the silent share of the table above. Three ways round it were run at tt on the sky130 RC array and none removed it. A 1-point sweep at each run's first code before the run, with maxord = 1, left 23 (112.9 CPU s), as maxord = 1 alone did. Lines ramped in two or four steps a code left 36 (150.2 and 175.5 CPU s). One nested sweep, whose outer source counts the runs and whose first point of each run starts again from the nodesets of code 128, left 17 and took 64.8 CPU s.

Both kits' codes benches first drop the capacitors and join the nodes of every resistor that no DC current can pass (`risprim.measure.spice.contract_dc`), which changes no DC solution. A resistor passes no DC current when one of its sides reaches no other entry of current, an entry being a port, a channel end or body of a MOS device, or a node of any other element but a resistor or capacitor. The schematic holds neither, so nothing changes there. On the RC-extracted idac_array (the netlists of the primitives configurations' extraction, build of this tree) the F, A, C and VBN networks fold into one node each: sky130 went from 8,502 resistors and 4,418 nodes to 6,290 and 3,057, SG13G2 from 6,460 and 3,784 to 4,141 and 2,463, and the 19,740 and 19,756 capacitors went. The VSS and X networks stay, since they carry the unit currents and the junction leakage to the taps.

On SG13G2 the bench solves the decoder apart (`risprim.measure.codes.parted_sweep`). Its lines load the decoder with MOS gates alone, so in DC the decoder's output levels do not depend on the array, and the array sees the decoder only through those levels; solving the two apart is exact in DC. The decoder is the fan-in cone of the lines: nodes joined by channels and resistors (apart from the supplies) form groups, and the cone takes in the group of every line and, for each device in it, the group of its gate, back to D0 to D7. The bench fails when the cone reaches another pin, when a line is not one node driven once by the decoder after the contraction, or when a line reaches no gate. One DC sweep of the decoder alone gives every line's level at every code; decoder_error_v prints the largest distance of a line from its truth-table level (3.0e-9 V at tt). The rest of the IDAC then runs one DC sweep of a source that counts the points, and each line is a B source that follows the decoder's level at each point's code, so every code starts from its neighbour. Code 0 is solved on its own from scratch: X is held by leakage alone there, and the step from code 0 to 1 fell back to gmin stepping. The sweep of the other codes starts from scratch at code 4, walks down to code 1 in eight equal steps of the lines a code, and then goes up one point a code to 255; code 1 is read at the turn and every other code on the way up (`walk_points`). On the SG13G2 RC array code 1 found no operating point from scratch (dynamic and true gmin stepping and source stepping failed, and the transient operating point had not ended after several minutes), while codes 2, 3 and 4 did in 912 to 951 Newton iterations, and a walk down from code 4 in one step a code fell back at the lower codes. The sweep has three lead-in points at code 4 and a reset between them and the full sweep, as the trusted sweeps of section 9.4, so fallbacks counts the codes that fell back to gmin stepping (noopiter sends every fallback there) and newton_per_point the Newton iterations a point; newton_most bounds the most that one point can have taken. rail_excess_v prints the largest distance of a node of a read point outside the supplies, and the bench fails above 0.1 V. A fallback solves its code from scratch; fallbacks is printed and does not fail the bench, since a code solved from scratch on SG13G2 gave the same current as from its neighbour within 2.6e-7 LSB (section 9.4).

The decoder is solved apart because it set the cost of every code. With the decoder and the lines in one sweep, the blend-0 point of a code took 33 to 56 Newton iterations on SG13G2 at tt, and the decoder's flip alone with the lines held took as many; the lines alone took 17 in a row and 24 across the row change from 239 to 240. The inner nodes of the decoder's gate stacks that go floating when its inputs change relax through leakage over those iterations. Ramping the lines in four steps cost 22 iterations a code in a row and fell back at the row change, and so did turning the rising lines of the row change on before or after the falling ones go off. These were scratch decks at codes 236 to 241 on the schematic, run during this work and not kept.

The two-part sweep gave the figures below on the SG13G2 schematic (runs of `parted_sweep` on the build of this tree in a scratch folder, with the corner's model section, temperature and supply), against the nested sweep of blend points that the bench used before, in the CI run of commit 43cbb33. The currents agreed within 5.3e-8 LSB at every code and corner, and inl, dnl, full_scale and zero_code within 2e-6 of their values (inl 0.00232592 LSB at ss_hot_low in both).

| corner | fallbacks | Newton iterations a point | CPU s, both sweeps | largest difference from the nested sweep |
|---|---|---|---|---|
| tt | 0 | 15.6 | 113 | 1.3e-8 LSB |
| ss_hot_low | 3 | 25.8 | 136 | 5.3e-8 LSB |
| ff_cold_high | 3 | 16.0 | 132 | 5.4e-9 LSB |

A transient staircase of the codes (below) stopped on SG13G2 with 'timestep too small' at the node IREF partway through the codes, in `signoff run signoff/idac_sg13g2.toml` at tt (632 us, code 79), at one more corner and in mismatch sample 1, also with slower D edges and trapezoidal integration, so SG13G2 sweeps its codes in DC. sky130 cannot: its BSIM4 devices start each point of a DC sweep from their terminal voltages extrapolated linearly through the last two points (ngspice's MODEINITPRED predictor in the BSIM4 load routine, with no option to turn it off), so after a step of the lines the next point starts as far beyond it. With the lines alone changing, 16 of the 20 codes from 1 to 20 fell back to gmin stepping on the sky130 schematic at tt, and ramps of the lines in two or four steps a code still fell back at about 13 of 64 and 11 of 128 points (codes 14 to 30). A point that repeats its neighbour took 23 iterations on sky130 after a step and 2 on SG13G2, whose PSP devices run through OSDI and are not extrapolated. sky130 therefore steps its codes in time.

On sky130 the bench steps the codes in time (`risprim.measure.run.code_staircase`): each code holds for 8 us, and its current is read at the end of its step, where the circuit has settled. `figures.staircase` takes the step as the record's end time over 256 and refuses a code whose current moved by 0.002 LSB or more over the last quarter of its step; drift_lsb prints the largest such move. With 5 us steps the sky130 IDAC at tt still moved by 0.0016 LSB where a row switches (most at codes 240, 224 and 208), with a tail of about 0.7 us, so the step is 8 us to leave room for the slower corners and for extraction. The largest time step of 0.25 us keeps that move small: with 0.5 us the behavioural two-pole IDAC of the tests moved by 0.0067 LSB, and with 1 us the SG13G2 IDAC by up to 0.014 LSB, both numerical, while their end values stayed within 1.4 nA of the DC solution. On SG13G2 at tt, where it did not stop, the staircase agreed with DC sweeps of the same netlist within 0.83 nA over codes 0 to 40 and within 0.61 nA over codes 236 to 255. trtol = 25 lets the steps grow sooner after each edge: on SG13G2 codes 236 to 255 with 8 us steps took 5,015 Newton iterations against 6,502 at the default of 7, and their end values moved by at most 0.12 nA. These runs were scratch decks (not kept in the repository) and `signoff sim` runs of earlier versions of the bench.

### 9.2 Figures

`signoff run` of both configurations on a build of commit 4e9c761, with the netlists of the drawn blocks (section 9.6) and M1 sized at its own VDS (section 9.5), measured every row below on the schematic at the three corners (runs in this working tree, the two kits side by side). The table gives the worst corner's figure and the range over the three corners. Every binding row is met on the schematic, and all stay open in `signoff/pending` because the IDAC's top cell has no layout. The drawn blocks split every mirror unit into two fingers of half its width and the load, the pair and the switches into fingers as drawn, so the netlist changed against the `signoff run` on commit a345dcb: settling moved by at most 0.01 us, the phase margin by at most 0.3 deg and the sky130 full scale rose by about 0.5 % (section 9.5). The mismatch draws of the Monte Carlo samples follow the order of the devices in the netlist, which the drawn blocks changed, so inl_monte_carlo comes from another set of 40 samples than before.

| row | limit | sky130 worst | sky130 range | sg13g2 worst | sg13g2 range |
|---|---|---|---|---|---|
| compliance | at most 1 % | 0.50 % (ss_hot_low) | 0.00017 to 0.50 % | 0.088 % (ss_hot_low) | 0.000017 to 0.088 % |
| rout | at least 50 MOhm | 8,409 MOhm (ff_cold_high) | 8,409 to 15,682 MOhm | 7,194 MOhm (ff_cold_high) | 7,194 to 98,322 MOhm |
| phase_margin | at least 60 deg | 81.1 deg (ss_hot_low) | 81.1 to 81.4 deg | 84.3 deg (ss_hot_low) | 84.3 to 84.9 deg |
| loop_gain | at least 40 dB | 68.7 dB (ss_hot_low) | 68.7 to 69.3 dB | 77.6 dB (ss_hot_low) | 77.6 to 78.3 dB |
| settling | at most 2 us | 1.29 us (ss_hot_low) | 0.91 to 1.29 us | 1.15 us (ss_hot_low) | 0.93 to 1.15 us |
| overhead | at most 30 uA | 22.25 uA (ff_cold_high) | 22.14 to 22.25 uA | 22.37 uA (ff_cold_high) | 22.15 to 22.37 uA |
| vg_jump (own row, R4) | at most 100 mV | 67 mV (ff_cold_high) | 30 to 67 mV | 77 mV (ff_cold_high) | 52 to 77 mV |
| headroom (own row, R3) | at least 50 mV | 170 mV (ff_cold_high) | 170 to 270 mV | 168 mV (ff_cold_high) | 168 to 245 mV |
| inl_monte_carlo (stretch) | at most 0.5 LSB | 0.292 LSB (sample 12) | 0.078 to 0.292 LSB | 0.243 LSB (sample 20) | 0.097 to 0.243 LSB |
| inl | at most 0.5 LSB | 0.0089 LSB (ss_hot_low) | 0.0081 to 0.0089 LSB | 0.0023 LSB (ss_hot_low) | 0.0015 to 0.0023 LSB |
| dnl | at most 0.25 LSB | 0.0095 LSB (ss_hot_low) | 0.0086 to 0.0095 LSB | 0.0024 LSB (ss_hot_low) | 0.0016 to 0.0024 LSB |
| full_scale (stretch) | 121.125 to 133.875 uA | 128.65 uA (ff_cold_high) | 127.83 to 128.65 uA | 132.67 uA (ff_cold_high) | 128.48 to 132.67 uA |
| zero_code (stretch) | at most 5 nA | 7.42 nA (ss_hot_low), missed | 0.42 to 7.42 nA | 0.41 nA (ss_hot_low) | 0.0003 to 0.41 nA |

Settling is set by VBN's return after the step (section 9.5). With the RC-extracted array it is 1.53 us on sky130 at ss_hot_low, against 1.98 us with the 16-unit reference.

The INL and DNL of the schematic are systematic: the finite loop gain and MC's output resistance move X by a little at each code, which the unit sources' own output resistance turns into a slope of the transfer. At code 0 and ss_hot_low, sky130's output carried 7.42 nA (7.30 nA before the blocks were drawn), above the 5 nA of the zero_code stretch row, which gates nothing. The channel leakage of 255 off switches is 2.8 nA of it (11 pA each, as the design review estimated), and the array alone, held at the same X and VBN, draws the same current within 30 % (`tests/test_idac_hand.py`), so the rest leaks through the off units' other paths and junctions.

### 9.3 Checks of the figures

The bench figures are compared with hand figures or second simulations by the tests below.

| figure | test | comparison |
|---|---|---|
| inl_lsb, dnl_lsb | `tests/test_measure.py` | a synthetic sweep with one unit 0.3 LSB high and another 0.3 LSB low against the hand INL and DNL |
| settle_us | `tests/test_measure.py` | a rising and a falling exponential against tau ln(step / band); a last sample 0.09 LSB from the final operating point passes and 0.11 LSB either side fails; a record cut short with a slow tail of 0.6 LSB fails |
| vbn_tau_us | `tests/test_measure.py`, `tests/test_bias.py` | exponentials of 0.1 and 0.27 us and a dip recovered within 0.1 %; the fitted time constant of the SG13G2 IDAC with the 16-unit reference at tt against the hand figure (gate capacitance on VBN over the reference's gm), within 25 % (0.268 against 0.261 us in a `bias_study --hand` run, section 9.5); sky130 with follower4, 0.242 against 0.156 us, a listed miss |
| bias choice | `tests/test_bias.py` | margins by hand, the choice with the records in either order, a corner at 2.01 us or 30.1 uA, and a bias measured at two corners only, which must fail |
| pm_deg, dc_gain_db | `tests/test_idac_benches.py` | a behavioural two-pole loop (A0 = 1000) run through the same cut and probe: 51.90 deg against 51.90 deg by hand, within 1 deg and 0.5 dB |
| rout_mohm | `tests/test_idac_hand.py` | the compliance bench's rout of the SG13G2 IDAC at tt against the slope of two DC points 50 mV either side of 1.65 V solved to reltol 1e-9, within 20 %; their currents differ by about 5 pA, and two points 5 mV either side at reltol 1e-7 read 46 to 129 GOhm against 21 GOhm once the drawn blocks changed the netlist, which is solver noise |
| dc_gain_db, ugf_mhz, pm_deg of the amplifier (section 9.6) | `tests/test_blocks.py` | a synthetic two-pole gain (80 dB, poles at 100 Hz and 20 MHz) against its hand gain, crossing and margin |
| follower_us (section 9.6) | `tests/test_blocks.py` | the conductance at VBN of the schematic bias at tt against gm + gmb of M1's units at the same operating point, within 25 %, on both kits (ratio 1.0007 on sky130 and 1.0012 on SG13G2 in the `make blocks-rc` run of section 9.6) |
| mc_triode_mv, extracted less schematic (section 9.6) | `tests/test_blocks.py` | the IR drop of MC's wiring at full scale on the cell that `signoff extract` gives, against the hand sum of its cuts with Magic's extraction values (section 9.6), between 0.75 and 1.5 times, on both kits |
| decoder area of the floorplan (section 9.6) | `tests/test_floorplan.py` | the estimate against its device count times the test cells' areas, by hand |
| overhead_ua | `tests/test_idac_hand.py` | the supply bench of the SG13G2 IDAC at tt against the 22 uA branch sum, within 5 % |
| zero_na | `tests/test_idac_hand.py` | sky130 at ss_hot_low and code 0 against the array alone at the same X and VBN, within 30 %, and above 255 single-switch channel leakages |
| units inl_lsb | `tests/test_measure.py` | the INL of unit currents summed in order against the codes figure of the same synthetic currents |
| units inl_lsb against codes inl_lsb (R9) | `benches/idac/units_codes.py`, run once outside CI | sky130 mismatch sample 1 at tt (the header and netlist of sample 1 of the units bench from `signoff run signoff/idac_sky130.toml` on this working tree): 0.1375 LSB from the unit currents against 0.1442 LSB from all 256 codes, 0.0067 LSB apart, within the 0.02 LSB of R9; the full scale of both runs was 125.769 uA, so they simulated the same sample. On SG13G2, with the two-part codes sweep (section 9.1), sample 1 at tt (the header and netlist of sample 1 of the units bench from the CI run of commit 43cbb33, run on this working tree): 0.1643 LSB from the unit currents against 0.1625 LSB from all 256 codes, 0.0018 LSB apart, with a full scale of 130.966 uA in both runs, in 3.6 CPU minutes. 11 of its 255 swept codes fell back to gmin stepping, against none in the nominal sweep at tt. The decoder comes last in the netlist, so cutting it away leaves the mismatch draws of the other devices as they are, which the equal full scales show |
| codes currents (SG13G2 sweep) | `tests/test_idac_hand.py` | the two-part sweep at codes 14 to 17 against operating points of the whole netlist from scratch at codes 15 and 16, within 1e-6; the three corners against the nested sweep of the 43cbb33 CI run (section 9.1) |
| codes line levels and decoder cut | `tests/test_parted.py` | the decoder's levels against its truth table with one line off in either order, a flipped line; the cone, the lines and the contraction on netlists written in the test, with a line driven from two pieces, a cone that reaches IOUT and a missing line, which must fail |
| codes tolerances | runs outside CI | SG13G2 at tt with reltol, abstol and vntol halved (the nested sweep before this tree): inl_lsb and dnl_lsb moved by 8e-9 LSB; sky130 at tt with reltol, abstol, vntol, chgtol, trtol and the largest step halved: inl_lsb 0.00924 against 0.00880 LSB and dnl_lsb 0.00975 against 0.00931 LSB, 0.0004 LSB apart, full scale and zero code unchanged to four digits (both on the header and netlist of the `signoff sim` tt run above) |
| trust sweep iterations a point | runs outside CI | the judged share from the difference of two sweeps after a reset, against one sweep more for each point: sky130 at code 0 gave 49 iterations for the 11 judged points from the difference, and 2 to 10 a point, 47 in all, for the first ten measured one at a time |
| trust sweep fallbacks | `tests/test_trust.py` | hand-made logs with one fallback note more after the marker than before, and garbled logs, which must fail; the sweep at code 4 on both kits |
| floating nodes by two ways | `tests/test_trust.py` | gmin stepping against a transient operating point of 50 ms on sky130 at codes 0 and 4: within 2.2 uV and 7.7e-6 LSB |

### 9.4 DC solutions

Every DC point of the IDAC's benches must converge from its neighbour and land on one defined state, whatever way the simulator took to it. Three causes stood in the way on the schematic, each found by bisection in scratch decks (run during this work on the headers and flat netlists of `signoff sim` runs and not kept in the repository). They are listed below with the experiment that decided each and the fix.

| cause | deciding experiment | fix |
|---|---|---|
| quoted instance parameters | the sky130 IDAC spent 38 s expanding its quoted parameters and under 3 s with bare numbers (section 7) | bare numbers in every netlist (section 3) |
| HSPICE compatibility, which the sign-off start-up file sets for sky130 (`set ngbehavior=hsa`) | in that mode ngspice solves every point of a `.dc` sweep from the junction guess: MN0 of the bias alone, swept over 11 points that change nothing, took 9 Newton iterations a point with it and 2.5 without; the IDAC at code 4 fell back to gmin stepping at all 12 points of an operating point and an 11-point sweep of IOUT with it, and at 4 without | `idac_sky130` adds `set ngbehavior=spe` through `[spice] init`, so decks and command benches run alike in Spectre compatibility |
| unwritten state history | in Spectre compatibility the first three points of every sweep fell back on sky130, also in a sweep of a source that changes nothing; with Gear integration of order 1, 2, 3, 5 and 6 the cut-down circuit below fell back at 2, 3, 4, 6 and 7 points, the order plus one | every trusted sweep starts with three lead-in points |

Spectre compatibility keeps the pruning of binned models that makes the sky130 set-up short, and solves each sweep point from the previous one. An operating point and an 11-point sweep at code 255 took 15 s in it, 33 s in HSPICE compatibility and 74 s in neither. `signoff run signoff/idac_sky130.toml` on this tree gave every figure of section 9.2 the same to the printed digits with and without the `[spice] init` line (compliance at tt 0.00015454 against 0.0001546 %), in 31.1 and 39.8 CPU minutes on 8 shared cores. SG13G2's sign-off start-up file sets no compatibility mode and is left as it is; its command benches now read that file, as its decks do, instead of the kit's own `.spiceinit`. Every ngspice run outside signoff (tests, studies, `make tables`) writes the same start-up lines as signoff for its kit, with the `[spice] init` of the kit's IDAC configuration (`risprim.sizing.ngspice.startup`), so all of them run in one mode. The pruning then applies to the tests as well, which is why the comparison of a bare and a quoted sky130 device in `tests/test_setup_bench.py` holds at L = 1.5 um and is a listed miss at L = 1 um, a bin edge (see below).

ngspice rotates its device state vectors at every sweep point and starts a point's Newton iterations from the history held in the vector it reuses, and the first of these vectors have never been written by any point. The folded-cascode loop does not recover from that start within the iteration limit. The circuit cut down to the bias, the amplifier, MC, the replica and one unit fell back at the same three points with an iteration limit of 1,000, and never with an ideal amplifier of gain 30, 1,000 or 100,000 in place of the folded cascode. SG13G2's PSP devices fall back only at the first point. A nested sweep restarts its inner source from the junction guess at every step of the outer one, so every sweep of codes counts its points with one source.

The floating nodes of each decoder state are found by `risprim.measure.floating`, a switch-level pass over the flat netlist. A node floats when it is joined by resistors and conducting switches to no port and touches no conducting channel, or when its only conductor is one channel with an analog gate whose far side is no supply (X at code 0, reached from IOUT through MC alone). The counts below hold on both kits.

| code | floating nodes | M nodes of units | X | inner nodes of decoder stacks |
|---|---|---|---|---|
| 0 | 288 | 256 | yes | 31 |
| 4 | 211 | 180 | no | 31 |
| 135 | 160 | 135 | no | 25 |
| 239 | 37 | 15 | no | 22 |
| 240 | 265 | 240 | no | 25 |
| 255 | 35 | 15 | no | 20 |

These nodes are held by leakage and gmin alone, with time constants of up to a millisecond, so a transient operating point of 10 us left X 32 mV from its DC value at code 0 on sky130 and the decoder's stack nodes up to 3.26 V from theirs. `risprim.measure.trust.operating_points` therefore gives every floating node a 0 V nodeset (no conductance), finds one operating point by gmin stepping and one by a transient operating point of 50 ms (`optran 1 0 0 100u 50m 0`), and compares them. The output current is read as MC's own drain current, since after a transient operating point the branch current of the output source still carries the charge currents of the last step (12 nA at code 4 on sky130).

`make trust` runs the studies below at tt on the built netlists, each kit in its own run folder, with the kit's sign-off start-up lines and the configuration's `[spice] init`. A trusted sweep moves IOUT from 1.65 V in ten steps of 10 uV after its lead-in, under the DC benches' options with an iteration limit of 20 and no plain Newton before gmin stepping, so that every fallback leaves a note in the log. A reset between the lead-in and the full sweep makes the full sweep repeat the lead-in exactly, so the judged points' fallbacks and iterations are the differences of the two. Every node of a judged point must lie within 0.1 V of the supplies. `tests/test_trust.py` runs the sweep at code 4 on both kits and the two operating points at codes 0 and 4. The results are given below, from runs of `python -m risprim.measure.trust` on this tree as `make trust` calls it. The RC array is the idac_array that `signoff run` extracted, 8,502 resistors on sky130 and 6,460 on SG13G2.

| study | sky130 schematic | sky130 RC array | sg13g2 schematic | sg13g2 RC array |
|---|---|---|---|---|
| sweep at code 0: fallbacks, iterations a point (most for one point) | 0, 4.5 (10) | 0, 2.2 (4) | 0, 2.0 (2) | 0, 3.7 (21) |
| sweep at code 4 | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) |
| sweep at code 135 | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) |
| sweep at code 255 | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) | 0, 2.0 (2) |
| largest excess of a node over the supplies | 1.5 uV | 1.4 uV | 0 | 0 |
| step from code 239 to 240 through the decoder (blend points, before this tree): fallbacks, iterations a point | 0, 26.8 | 0, 28.5 | 0, 22.0 | did not end in 1,800 s |
| step from code 238 to 240 of the codes bench's sweep (lines at the decoder's levels): fallbacks, iterations a point (most for one point) | 0, 8.7 (22) | not run | 0, 14.3 (39) | not run |
| codes bench against operating points from scratch, codes 0, 255 and 16 k | 0.0017 LSB (code 240) | not run | 2.6e-7 LSB (code 240) | not run |
| floating nodes, gmin stepping against transient operating point, code 0 | 1.6 uV, 4.9e-9 LSB | not run | missed | not run |
| the same, code 4 | 2.2 uV, 7.7e-6 LSB | not run | missed | not run |

Every sweep of IOUT converged from its neighbour without a fallback note. The most that one point can have taken follows from the sum, since every point takes at least two iterations, and `make trust` fails where it exceeds 20. On sky130 at code 0 the sum allows 29, so that sweep was measured one point at a time as well (one sweep more for each point, with a reset between), and its first ten judged points took between 2 and 10 iterations. On the SG13G2 RC array at code 0 the sum allows 21 and was not split further. The step from code 239 to 240 through the decoder gave no fallback note either, but its blend-0 points took 36 and 48 Newton iterations on SG13G2 (one point at a time), against the 20 a point asked, because ngspice splits a sweep step that does not converge within its limit into smaller steps and says nothing in the log. The decoder's gates switch at those points, which is why the SG13G2 codes bench now solves the decoder apart (section 9.1). The step study of `make trust` (`--step`) now runs the codes bench's own sweep across the step, the decoder alone and then the IDAC without it from code 238 to 240 with an iteration limit of 20: no fallback on either kit, 8.7 and 14.3 iterations a point on sky130 and SG13G2 (runs of `python -m risprim.measure.trust ... --step` on the schematic of this tree at tt), but the sums allow one point 22 and 39, and on SG13G2 the row change alone took 24 in a scratch deck. With the RC array it was not run again. The step therefore stays open, noted on the inl and dnl rows of `signoff/pending`. The SG13G2 codes bench checks the rails at its own points (section 9.1); sky130's staircase does not.

On SG13G2 the transient operating point does not settle the floating nodes. After 5 ms at code 0 it left the M nodes of off units at 5.45 V, above the supply, and X at 1.52 V, against 0.033 V and 0.94 V by gmin stepping, and a run of 50 ms did not end within 1,800 s. The case stays in `tests/test_trust.py` as a listed miss that is not run.

The codes bench was run with gmin divided by ten (1e-13, through `[spice] options` of a copy of each configuration) at ss_hot_low, where the leakage is largest (`signoff sim ... codes --corner ss_hot_low --schematic` on this tree). The figures are compared below with the run at the default gmin.

| figure | sky130, default gmin | sky130, gmin / 10 | sg13g2, default gmin | sg13g2, gmin / 10 |
|---|---|---|---|---|
| inl_lsb | 0.0089852 | 0.0093947 | 0.0023259 | 0.0023259 |
| dnl_lsb | 0.0095641 | 0.0099390 | 0.0024669 | 0.0024669 |
| zero_na | 7.3004 | 6.7448 | 0.40718 | 0.40718 |

On SG13G2 nothing moved. On sky130 inl and dnl moved by 0.0004 LSB, as much as halving the staircase's tolerances moved them (section 9.3), but zero_na fell by 0.56 nA, 8 %. At code 0 X is held by nothing but leakage, and ngspice's gmin across the junctions of about 510 off switches on X draws about 0.5 nA at 0.92 V, which MC must carry. The sky130 zero_code figure thus holds about 0.5 nA of simulator conductance at the default gmin. It is a stretch row and is missed either way. This stays open.

The bare-number netlists changed some sky130 figures. `signoff run signoff/idac_sky130.toml` on a clone of d14b553 (quoted) and on this tree (bare) gave the same figures at tt but for rout, and moved them at ss_hot_low and ff_cold_high and in the Monte Carlo samples. Both forms give every device the same sizes, areas and perimeters, but the pruning of binned models that ngspice does in HSPICE and Spectre compatibility reads the sizes of bare instances only, and it takes the lower of two bins for a device whose length lies exactly on a bin edge, where ngspice's own selection takes the upper one. MN0 (L = 8 um, on the edge between the 4 to 8 um and 8 to 20.2 um bins of the 5 V NMOS) thus runs on nhv_model.22 in the bare netlist and on nhv_model.23 in the quoted one or without a compatibility mode, and its VTH at ss_hot_low differs by 11 uV. Both bins are valid for the device. SG13G2 has no such pruning, and its figures did not change at all. The sky130 figures that moved are given below (worst corner, quoted against bare).

| row | quoted (d14b553) | bare (this tree) |
|---|---|---|
| inl | 0.0089991 LSB | 0.0089852 LSB |
| dnl | 0.0095804 LSB | 0.0095641 LSB |
| rout | 8,509 MOhm | 9,897 MOhm |
| phase_margin | 81.476 deg | 81.380 deg |
| loop_gain | 69.411 dB | 69.116 dB |
| inl_monte_carlo | 0.294 LSB (sample 32) | 0.286 LSB (sample 28) |
| zero_code | 7.269 nA | 7.300 nA |
| vg_jump | 66.95 mV | 66.71 mV |
| headroom | 169.39 mV | 169.26 mV |

rout moved at tt as well (13,317 against 12,014 MOhm), because it came from two points 10 mV apart, whose difference is about 1e-8 of the current. Solved at the bench's reltol of 1e-5 that difference was noise: on SG13G2 with the follower bias it gave 11,040 MOhm at tt against 21,860 MOhm at reltol 1e-7 and 20,900 MOhm from the admittance at 10 Hz, and 18,080 against 7,755 and 7,175 MOhm at ff_cold_high (scratch decks on the build of commit a345dcb). The compliance bench therefore reads rout from the admittance at 1 Hz. The Monte Carlo samples differ sample by sample while their spread is the same (0.072 to 0.294 against 0.072 to 0.286 LSB). MS, whose mismatch sets these figures, lies on no bin edge (L = 12 um), and the cause of the new draws was not traced further.

### 9.5 Bias and VBN's recovery

On the step from code 0 to 255 the 255 array MS leave triode and release gate charge onto VBN, which rises by 100 to 200 mV with the RC-extracted array, and the output settles as VBN returns. The bias was chosen from the five designs below, measured on the step and supply benches at the three corners on both kits with the RC-extracted array (`make bias-study`, `risprim.measure.bias_study`). The reference's unit sources must match the array's MS, so a stiffer reference costs current at their gm/ID of about 7 /V, while a source follower reaches a gm/ID near 16 /V.

| bias | reference | VBN driven by | current from VDD against the 16-unit reference |
|---|---|---|---|
| reference16 | 16 units, 8 uA | the reference itself | the same |
| reference24 | 24 units, 12 uA | the reference itself | 4 uA more |
| reference32 | 32 units, 16 uA | the reference itself | 8 uA more |
| follower4 | 8 units, 4 uA, gate VBR | NMOS source follower M1, 4 x 1 uA, over the sink MNF | the same |
| follower8 | 8 units, 4 uA, gate VBR | M1, 8 x 1 uA, over MNF | 4 uA more |

In the follower designs the diode M1R (1 uA, its source on VBR) lifts the reference's gate by one VGS to VIN, and M1, a copy of M1R at the same current density, brings VIN back down onto VBN. M1R's current flows into the reference, so MP1 delivers 3 uA. Both are 4 um long at a gm/ID near 16 /V. M1's VDS is VDD - VBN and M1R's is its own VGS, so drain-induced threshold lowering would lift VBN above VBR. M1 is therefore sized for the VGS that M1R takes in the 0.45 V column, at M1's own VDS at tt: the supply less the reference MS's VGS at VREF, both from the tables (`follower_vds`), 2.25 V on sky130 and 2.49 V on SG13G2, read between the 1.65 and 2.5 V columns. An operating point of the bias block at tt gives 2.253 and 2.483 V (`tests/test_bias.py`). M1 is 12.65 um wide on both kits, 3.8 % narrower than M1R on sky130 and 6.3 % on SG13G2. Sized from the 1.65 V column, before commit 2a9214a, it was 12.75 and 12.9 um wide, and VBN stood 1.0 mV above VBR on SG13G2 at tt; it now stands 0.04 mV above it. On sky130 it stands 0.98 mV below, since M1R is still read at 0.45 V while its VDS is 1.19 V, and the tables hold no body bias (scratch operating points of the bias, not kept). On the SG13G2 schematic at tt, follower8 carried 142.6 uA at full scale with M1 and M1R at L = 1 um and equal widths, 133.1 uA at L = 4 um, and 131.0 uA with the narrower M1, against 130.0 uA with the 16-unit reference. At L = 8 um M1's gate coupled VBN's jump onto VIN and settling rose to 1.28 to 1.78 us, and a MOS capacitor of 48/16 um on VIN slowed the return of VIN (sky130 follower4 1.53 against 1.07 us). These were runs of the same study on the schematic at tt, on the tree before commit a5ae752.

The figures below come from runs of `python -m risprim.measure.bias_study` with the designs of commit a5ae752 and the idac_array netlist that `signoff run` had extracted in this working tree before the change (the array does not depend on the bias), six to eight runs at a time on the 8-core machine. The table is the output of `python -m risprim.measure.bias_study --table` over those runs. settle_us is read against the operating point at code 255 (section 9.1), and vbn_tau_us is the time constant of a straight line through log |VBN - final| between 60 % and 10 % of VBN's largest excursion. inl_lsb is the codes bench at tt, on the RC-extracted array for sky130 and on the schematic for SG13G2, where the codes bench on the RC-extracted array had not ended at tt after about 17 minutes for any of the five biases and was stopped; the three logs that were kept show a point of the walk down from code 4 that fell back through gmin and source stepping to ngspice's transient operating point (section 6). The bias does not move INL, because every unit shares VBN: the five sky130 runs agree within 2e-5 LSB.

| kit | bias | corner | settle_us | vbn_jump_mv | vbn_tau_us | overhead_ua | full_scale_ua | inl_lsb |
|---|---|---|---|---|---|---|---|---|
| sg13g2 | reference16 | tt | 1.514 | 108.3 | 0.2836 | 22.29 | 129.9 | 0.001851 (schematic) |
| sg13g2 | reference16 | ss_hot_low | 1.748 | 111.8 | 0.3361 | 22.2 | 129.2 |  |
| sg13g2 | reference16 | ff_cold_high | 1.406 | 109 | 0.2583 | 22.44 | 130.9 |  |
| sg13g2 | reference24 | tt | 1.036 | 105.7 | 0.1933 | 26.37 | 129.9 | 0.001851 (schematic) |
| sg13g2 | reference24 | ss_hot_low | 1.194 | 109.1 | 0.2291 | 26.26 | 129.2 |  |
| sg13g2 | reference24 | ff_cold_high | 0.9644 | 106.5 | 0.1765 | 26.55 | 130.9 |  |
| sg13g2 | reference32 | tt | 0.7991 | 103.3 | 0.1479 | 30.45 | 129.9 | 0.001851 (schematic) |
| sg13g2 | reference32 | ss_hot_low | 0.9189 | 106.6 | 0.1754 | 30.32 | 129.2 |  |
| sg13g2 | reference32 | ff_cold_high | 0.7457 | 104 | 0.1352 | 30.66 | 130.9 |  |
| sg13g2 | follower4 | tt | 1.156 | 112.3 | 0.251 | 22.23 | 130.8 | 0.001866 (schematic) |
| sg13g2 | follower4 | ss_hot_low | 1.305 | 115.7 | 0.28 | 22.15 | 129.1 |  |
| sg13g2 | follower4 | ff_cold_high | 1.086 | 113.5 | 0.2413 | 22.38 | 133.2 |  |
| sg13g2 | follower8 | tt | 0.8112 | 111 | 0.1182 | 26.24 | 130.8 | 0.001866 (schematic) |
| sg13g2 | follower8 | ss_hot_low | 0.9211 | 114.2 | 0.1297 | 26.16 | 129.1 |  |
| sg13g2 | follower8 | ff_cold_high | 0.7616 | 112.3 | 0.1145 | 26.4 | 133.2 |  |
| sky130 | reference16 | tt | 1.672 | 184 | 0.2999 | 22.17 | 128.1 | 0.03641 |
| sky130 | reference16 | ss_hot_low | 1.981 | 185.1 | 0.3494 | 22.14 | 128 |  |
| sky130 | reference16 | ff_cold_high | 1.46 | 190 | 0.2751 | 22.24 | 128.3 |  |
| sky130 | reference24 | tt | 1.143 | 179.5 | 0.2089 | 26.19 | 128.1 | 0.03641 |
| sky130 | reference24 | ss_hot_low | 1.344 | 180.9 | 0.2398 | 26.16 | 128 |  |
| sky130 | reference24 | ff_cold_high | 1.01 | 185.3 | 0.1936 | 26.27 | 128.3 |  |
| sky130 | reference32 | tt | 0.8832 | 175.3 | 0.1619 | 30.22 | 128.1 | 0.03641 |
| sky130 | reference32 | ss_hot_low | 1.028 | 176.9 | 0.1845 | 30.18 | 128 |  |
| sky130 | reference32 | ff_cold_high | 0.7942 | 180.9 | 0.1503 | 30.3 | 128.3 |  |
| sky130 | follower4 | tt | 1.305 | 191 | 0.3126 | 22.14 | 127.5 | 0.03629 |
| sky130 | follower4 | ss_hot_low | 1.531 | 191.2 | 0.3212 | 22.11 | 127.3 |  |
| sky130 | follower4 | ff_cold_high | 1.14 | 197.5 | 0.3457 | 22.2 | 127.9 |  |
| sky130 | follower8 | tt | 0.8919 | 188.8 | 0.1621 | 26.14 | 127.5 | 0.03629 |
| sky130 | follower8 | ss_hot_low | 1.044 | 188.9 | 0.1529 | 26.11 | 127.3 |  |
| sky130 | follower8 | ff_cold_high | 0.7861 | 195.4 | 0.1939 | 26.21 | 127.9 |  |

The design whose smaller margin, settling against 2 us or overhead against 30 uA, over every corner and kit is the larger is built (`choose`). The smaller margins were 1.0 % for reference16 (sky130 at ss_hot_low, 1.98 us), 11.5 % for reference24, -2.2 % for reference32 (30.7 uA), 23.5 % for follower4 (sky130 at ss_hot_low, 1.53 us) and 12.0 % for follower8. follower4 is the bias of the IDAC (`risprim.blocks.idac.params.CHOSEN_BIAS`), and it meets the goals of 1.6 us and 27 uA at every corner with the RC array. It settles as fast as reference24 on the current of reference16. With a jump of VBN near 190 mV on the sky130 RC array, M1 is nearly cut off, and the first part of the return is drawn by MNF's 4 uA, so there the follower's time constant is longer than its small-signal one. The step runs took 181 to 254 CPU s on sky130 and 265 to 390 on SG13G2, and the supply runs 70 to 146 and 155 to 242 CPU s.

`signoff run` of both configurations on the schematic with follower4 (build of commit a345dcb, section 9.2) gave the settling and overhead below.

| kit | settle_us tt | ss_hot_low | ff_cold_high | overhead_ua tt | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| sky130 | 1.072 | 1.288 | 0.913 | 22.14 | 22.11 | 22.20 |
| sg13g2 | 0.991 | 1.135 | 0.920 | 22.23 | 22.15 | 22.38 |

The current budget of the bias with follower4 is given below, from `python -m risprim.blocks.idac.report` at code 255 and 1.65 V on the same tree (uA, drain currents of the devices named). The amplifier and the replica add about 6 uA to it.

| kit | corner | IREF (MN0) | VBP (MP0) | reference (MP1) | M1R (MP4) | follower (M1) | VBC (MP2) | VCN (MP3) | VCP (MBP) | bias total |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt | 2.00 | 2.01 | 3.02 | 1.01 | 4.00 | 2.12 | 1.07 | 1.00 | 16.23 |
| sky130 | ss_hot_low | 2.00 | 2.01 | 3.02 | 1.00 | 4.00 | 2.08 | 1.05 | 1.00 | 16.17 |
| sky130 | ff_cold_high | 2.00 | 2.01 | 3.02 | 1.01 | 4.00 | 2.18 | 1.09 | 1.01 | 16.32 |
| sg13g2 | tt | 2.00 | 2.04 | 3.06 | 1.02 | 4.01 | 2.05 | 1.03 | 1.02 | 16.22 |
| sg13g2 | ss_hot_low | 2.00 | 2.03 | 3.04 | 1.01 | 4.01 | 2.04 | 1.02 | 1.01 | 16.16 |
| sg13g2 | ff_cold_high | 2.00 | 2.06 | 3.09 | 1.03 | 4.01 | 2.07 | 1.03 | 1.02 | 16.31 |

The follower has a cost: M1's drain sits on VDD, so its threshold, and VBN with it, follow the supply. At tt on the schematic, full scale moved by 2.57 %/V between 3.0 and 3.6 V on SG13G2 (1.26 %/V with the 16-unit reference) and by 0.89 %/V on sky130 (0.44 %/V), operating points run outside CI on the same build. The full scale of the codes bench on the schematic is given below: before the change from `signoff sim signoff/idac_KIT.toml codes --corner tt,ss_hot_low,ff_cold_high --schematic` on the build of commit ddcba40, with M1 at its own VDS from the codes bench of `signoff run signoff/idac_KIT.toml` on the build of commit 2a9214a, and with the drawn blocks' netlists as well from `signoff run` on the build of commit 4e9c761 (section 9.2). The SG13G2 full scale at ff_cold_high now lies 1.20 uA inside the 133.875 uA of the full_scale stretch row, against 0.49 uA before. The drawn blocks raised the sky130 full scale by about 0.8 uA, which was not traced further; every mirror unit now has two fingers of half the width.

| kit | design | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|---|
| sky130 | M1 from the 1.65 V column | 127.61 uA | 127.37 uA | 128.04 uA |
| sky130 | M1 at its own VDS | 127.30 uA | 127.05 uA | 127.74 uA |
| sky130 | M1 at its own VDS, drawn blocks | 128.11 uA | 127.83 uA | 128.65 uA |
| sg13g2 | M1 from the 1.65 V column | 130.97 uA | 129.26 uA | 133.39 uA |
| sg13g2 | M1 at its own VDS | 130.06 uA | 128.36 uA | 132.47 uA |
| sg13g2 | M1 at its own VDS, drawn blocks | 130.21 uA | 128.48 uA | 132.67 uA |

VBN's time constant at code 255, by hand, is the gate capacitance on VBN (the cgg of every MS on it) over the conductance that drives it (gm of the reference's MS, or gm and gmb of M1), read at the operating point (`hand_recovery`). `tests/test_bias.py` compares it with the fitted one on the SG13G2 schematic at tt with the 16-unit reference, within 25 %. The same case run by `python -m risprim.measure.bias_study --hand` on the schematic at tt (on the tree before commit a5ae752) gave 15.7 pF over 60.2 uS, 0.261 us by hand against 0.268 us fitted. With follower4 on sky130 a run of the same kind gave 0.156 us by hand against 0.242 us fitted, because the first part of the return is large-signal, and that case stays in the test as a listed miss.

Settling read against the end of the record would have read early. On the sky130 RC array at ss_hot_low with the 16-unit reference, settling read 1.981 us against the operating point, 1.955 us against the last sample of the 3 us record, which lay 0.075 LSB from the operating point, and 1.826 us against the last sample of the same record cut at 2.3 us, which lay 0.55 LSB from it and would now fail the bench.

### 9.6 Drawn blocks

The bias, the amplifier, MC and the zero-code replica are drawn as cells of their own on both kits (`idac_bias`, `idac_amplifier`, `idac_cascode` and `idac_replica`), so that the top cell only places and joins them. Each block is assembled by `risprim.primitives.assembly` from parts that the primitives draw. The parts stand in rows. Every port leaves its part to the right on its own metal, at its own height, to an m3 riser in the slot beside the part, and the riser rises to the m4 track of its net in a channel above the row. A net in two rows is joined by one of its risers, run on down to the net's track in the channel below, or by an m3 spine at the left of the rows where another riser stands in the way. Each block port is pinned on its m4 track. The block's netlist is written from the device lines of its parts, with equal devices on equal nets merged into one line, so the schematic and the layout come from one record. The assembler refuses a part whose port has no clear way out to the right on its metal, and a block port that no part reaches (`tests/test_assembly.py`).

The parts of each block are listed below, bottom row first. A mirror unit is two fingers of half the unit device's width, and every device with a multiplier is drawn as that many fingers.

| block | row | parts |
|---|---|---|
| idac_bias | 1 | NMOS mirror from IREF: MN0 (diode, 2 units), MN1 (2), MN2 (1) and MNF (4) in one row of units in a palindrome; the diodes MBC and MBN |
| idac_bias | 2 | reference: 8 unit sources MSR with their cascodes MKR, drawn as the array draws MS (same W, L, orientation and two-cut contact runs), with one dummy unit at each end; M1R; M1 as 4 fingers |
| idac_bias | 3 | PMOS mirror from VBP: MP0 (2), MP1 (3), MP2 (2), MP3 (1) and MP4 (1); the cascodes MP0C, MP1C and MP4C; the diode MBP |
| idac_amplifier | 1 | folding sinks MN3 and MN4 as a mirror row (ABBA) from VBS; NMOS cascodes MN5 and MN6; MCC as 4 fingers of 12/16 um |
| idac_amplifier | 2 | tail MT (2 units from VBP); the pair M1 and M2 as the ABBA common-centroid pair in an n-tap ring of its own on VDD; PMOS cascodes MP7 and MP8; the wide-swing load MP5 and MP6 as a mirror row from L |
| idac_cascode | 1 | MC, 8 fingers of 5 um at the shortest length with a shorted dummy at each end; IOUT and X each rise on four via stacks side by side |
| idac_replica | 1 | MCR; the held-on switch MWR as 4 fingers of 0.42/1 um, the array's switch; four unit sources drawn as the array's MS, with one dummy unit at each end; MIX and MIR |

The NMOS cascodes MN5 and MN6 and the PMOS cascodes MP7 and MP8 sit on the folding nodes and on PL and PR, one source net each, so each pair is drawn as two devices side by side rather than as a mirror row, whose units share one source. The reference units take the array's MS geometry but not the whole array tile, whose switch strip the reference has no use for, and their dummy edge is one dummy unit at each end of the row rather than the 4 um strip of dummy gates around the array. The n-tap ring keeps the carriers that the array and the decoder inject into the substrate out of the pair's well. Every part carries its own body tap below its devices. The tail MT was first drawn as two fingers of 19.8 um on SG13G2, whose far edge the kit's deck refused under its latch-up rule LU.a (20 um to an n-well tie), so it is a mirror row of two-finger units like the PMOS mirror of the bias.

The size of each block, as `signoff run` on the build of commit 4e9c761 reported it, is given below. wiring is the capacitance of the extracted wiring (CELL.wiring_fF).

| block | sky130 size | area | wiring | sg13g2 size | area | wiring |
|---|---|---|---|---|---|---|
| idac_bias | 219.4 x 51.8 um | 11,352 um2 | 725 fF | 220.1 x 51.6 um | 11,366 um2 | 711 fF |
| idac_amplifier | 181.6 x 40.1 um | 7,291 um2 | 388 fF | 179.8 x 40.0 um | 7,186 um2 | 393 fF |
| idac_cascode | 16.7 x 10.7 um | 178 um2 | 17 fF | 15.5 x 9.9 um | 154 um2 | 14 fF |
| idac_replica | 123.3 x 12.3 um | 1,521 um2 | 71 fF | 108.7 x 10.5 um | 1,143 um2 | 64 fF |

#### 9.6.1 MC's wiring

MC sinks the full scale of 127.5 uA from IOUT to X. On each side the whole current passes one strap, its lead and four risers, and a part of it each cut. The table below gives the densities against the DC limits of the kits' technology LEF files (sky130 at a junction of 90 C).

| path | sky130 | limit | sg13g2 | limit |
|---|---|---|---|---|
| source strap and lead, m1, 0.30 um | 0.43 mA/um | 2.8 mA/um | 0.43 mA/um | 1.0 mA/um |
| drain strap and lead, m2, 0.32 and 0.29 um | 0.40 mA/um | 2.8 mA/um | 0.44 mA/um | 2.0 mA/um |
| one of four m3 risers and the m4 tracks, 0.38 and 0.29 um | 0.08 mA/um | 6.8 mA/um | 0.11 mA/um | 2.0 mA/um |
| one via1, via2 or via3 of four | 32 uA | 0.29 and 0.48 mA | 32 uA | 0.4 mA |
| one of 56 drain or 70 source diffusion contacts | 2.3 uA | 0.36 mA (mcon) | 2.3 uA | none given |

The IR drop from IOUT to X at full scale by hand, with the sheet and contact values of Magic's extraction rules at the typical corner, comes from the cuts. The drain side has 4 columns of 14 diffusion contacts, one via1 a column and four via2 and via3, and the source side 5 columns of 14 contacts and four stacks of via1, via2 and via3. On sky130 (185 ohm a diffusion contact, 9.3 ohm an mcon, 4.5 ohm a via1, 3.41 ohm a via2 or via3) that is 6.3 ohm on the drain side and 5.6 ohm on the source side, 1.52 mV. On SG13G2 (17 ohm a contact, 9 ohm a via) it is 7.05 and 6.99 ohm, 1.79 mV. The straps and leads add about 0.3 mV by a rough sum of their squares. MC in triode at full scale on its extracted cell, less the same on the schematic (`mc_triode_mv` of `make blocks-rc`, below), gives 1.87 mV on sky130 and 2.29 mV on SG13G2, which `tests/test_blocks.py` holds within 0.75 to 1.5 times the sum of the cuts. With a single stack on each side, the first layout gave 3.6 and 6.9 mV. The drop lies within the loop on the source side and adds to MC's triode drop at V(IOUT) = 0.5 V on the drain side, against the compliance row's 1 %, which the sky130 schematic meets with 0.50 % at ss_hot_low.

#### 9.6.2 Blocks after extraction

`make blocks-rc` runs the benches of `risprim.measure.blocks` at tt on the schematic and on the blocks that `signoff run` extracted with R and C, and prints the table of one against the other. The amplifier bench holds X on an ideal 127.5 uA sink under MC at IOUT = 1.65 V, closes the loop for DC alone through a 1 GH inductor from X to INN, and drives INN through a 1 GF capacitor, so VG sees MC's gate capacitance at its full-scale operating point. Its gain is VG over INP - INN, and its margin is the amplifier's own in unity feedback. The bias bench reads the five bias lines with 2 uA into IREF, and the follower bench the conductance at VBN from a 1 Hz admittance, against gm + gmb of M1's units. The cascode bench puts MC's gate on VDD and 127.5 uA through it.

The figures below come from `make blocks-rc` on the build of commit 4e9c761 with the netlists that `signoff run` of both configurations extracted from it (section 9.2).

| figure | sky130 schematic | sky130 extracted | change | sg13g2 schematic | sg13g2 extracted | change |
|---|---|---|---|---|---|---|
| amplifier DC gain | 72.80 dB | 72.75 dB | -0.05 dB | 81.14 dB | 81.09 dB | -0.05 dB |
| amplifier unity-gain frequency | 1.035 MHz | 1.001 MHz | -3.3 % | 0.692 MHz | 0.667 MHz | -3.6 % |
| amplifier phase margin | 86.71 deg | 84.71 deg | -2.00 deg | 87.13 deg | 85.57 deg | -1.56 deg |
| VG | 1.4322 V | 1.4332 V | +1.0 mV | 1.2654 V | 1.2670 V | +1.6 mV |
| VBN | 1.0475 V | 1.0476 V | +0.06 mV | 0.8175 V | 0.8170 V | -0.53 mV |
| VREF | 0.4340 V | 0.4340 V | 0.00 mV | 0.4383 V | 0.4384 V | +0.04 mV |
| VBP | 2.1073 V | 2.1070 V | -0.36 mV | 2.4875 V | 2.4870 V | -0.48 mV |
| VCN | 1.2524 V | 1.2522 V | -0.19 mV | 1.0054 V | 1.0053 V | -0.05 mV |
| VCP | 1.9054 V | 1.9054 V | 0.00 mV | 2.1626 V | 2.1624 V | -0.14 mV |
| follower conductance at VBN | 91.58 uS | 91.43 uS | -0.2 % | 83.07 uS | 82.13 uS | -1.1 % |
| the same, gm + gmb of M1 | 91.52 uS | 91.52 uS | 0.0 % | 82.97 uS | 82.97 uS | 0.0 % |
| MC in triode at full scale | 8.34 mV | 10.21 mV | +1.87 mV | 5.08 mV | 7.38 mV | +2.29 mV |

The phase margin moved the most, by 7.5 % of its 26.7 deg margin over the 60 deg of the phase_margin row on sky130 and by 5.7 % on SG13G2, through the wiring on the folding nodes, L and VG. The first layout, whose nets in two rows all met on spines at the left of the rows, moved it by 3.6 and 3.2 deg, 13.6 % and 11.8 % of the margin. It was mended before the top cell, with the joins on risers run down between the rows and the PMOS cascodes moved beside the pair. The bias lines moved by at most 0.53 mV and the follower's conductance by 1.1 %, far inside every margin that rests on them. Each bench run took 4 to 7 CPU s on sky130, most of it loading the models, and 0.1 to 1.5 CPU s on SG13G2.

#### 9.6.3 Floorplan

The array sits in the middle of the IDAC. The row decoder lies along its left edge, where the row lines leave, and the column decoder along its bottom edge beside the C pins. The bias is turned a quarter turn and stands at the right edge, where VBN enters, with its reference row facing the array, so that the reference's MS see the array's neighbourhood. Above the X bar at the top stand the amplifier, from the left edge, with the replica on top of it, and MC on the X bar just right of the amplifier, so that IOUT above it and X below it are short and wide. The decoder is not drawn yet, and its area is estimated as its 326 devices, each at the size of the project's one-finger 2/0.5 um test cell of its kind, twice over for its wiring. `python -m risprim.blocks.idac.floorplan --kit KIT` on the build of commit 4e9c761 gave the places below (lower left corners, um), with 5 um between blocks for the joining wires.

| block | sky130 x, y | size | sg13g2 x, y | size |
|---|---|---|---|---|
| row decoder (estimate) | 0.0, 12.2 | 14.1 x 131.7 | 0.0, 17.2 | 19.3 x 138.3 |
| column decoder (estimate) | 19.1, 0.0 | 258.5 x 7.2 | 24.3, 0.0 | 219.4 x 12.2 |
| idac_array | 19.1, 12.2 | 258.5 x 131.7 | 24.3, 17.2 | 219.4 x 138.3 |
| idac_bias, turned | 282.6, 12.2 | 51.8 x 219.4 | 248.7, 17.2 | 51.6 x 220.1 |
| idac_amplifier | 0.0, 148.9 | 181.6 x 40.1 | 0.0, 160.5 | 179.8 x 40.0 |
| idac_cascode | 186.6, 148.9 | 16.7 x 10.7 | 184.8, 160.5 | 15.5 x 9.9 |
| idac_replica | 0.0, 194.0 | 123.3 x 12.3 | 0.0, 205.5 | 108.7 x 10.5 |
| idac, estimated | | 334.3 x 231.5, 77,400 um2 | | 300.4 x 237.2, 71,300 um2 |

The bias column sets the height. The estimate holds no room for a ring around the whole IDAC or for the pins.

### 9.7 Stored operating points

An operating point of the IDAC solved from scratch fails direct Newton on both kits and ends in dynamic gmin stepping: 807 to 1,275 Newton iterations on the SG13G2 schematic and 331 to 455 on sky130, over the four points and three corners that `make solutions` solved on the build of this tree. Every operating point that the benches solve, apart from the codes bench, therefore starts from nodesets at its own code and output voltage. A nodeset holds a node at its value for the first iterations only and adds no conductance to the solved point.

The nodesets of a point have two sources. The analog nodes, which are the nodes of every element outside the array and the decoder less the pins that the bench drives and the decoder's outputs, take their values from a stored solution of the same kit and corner. There are 25 of them on both kits, IREF, VBN, X and VG among them. The decoder's 84 gate outputs, the F, A, C, ZERO and ZERO_B lines among them, take their logic levels from the decoder's gates evaluated at the code, and those agree with the decoder's truth table at all 256 codes (`tests/test_solutions.py`). The array's own nodes get none, because the extracted array names them differently from the schematic. In scratch runs at code 4 and tt, the analog nodes and the decoder's outputs brought the solve down to 47 iterations on SG13G2 and 25 on sky130, nodesets on the inner nodes of the decoder's gate stacks as well changed neither, and nodesets on every node of the netlist gave 11 and 6.

The points of each bench are given below.

| bench | points, code at IOUT |
|---|---|
| units | 255 at 1.65 V |
| supply | 0 and 255 at 1.65 V |
| compliance | 255 at 1.65 V, the operating point of the AC analysis and the sweep's first point |
| loop | 1, 16 and 255 at 1.65 V, each solved once for each of the probe's two AC runs |
| step | 0 at 1.65 V, the transient's operating point, and 255 at 1.65 V, the final operating point |

Newton from nodesets can stop while a node that only leakage holds still creeps by less than ngspice's default vntol of 1 uV an iteration. In the codes bench's runs on the SG13G2 schematic at ss_hot_low (CI run of commit d3149bc), the run that started at code 192 so ended 33 nA (0.067 LSB) from the solution from scratch, which the run before it reached from its neighbour; VG stood 33 uV and the replica's floating XR node 27 uV off, and dnl read 0.069 LSB against 0.0024. With vntol = 1e-8 V the same start gave the solution from scratch within 1e-14 A. The benches that start from nodesets (units, supply, loop and codes) and the solves of `make solutions` therefore run with vntol = 1e-8 V. The compliance and step benches keep their own options, and their figures from nodesets were compared with those from scratch at tt only.

A nodeset is a card of the circuit, so a bench whose deck solves several points writes each node's nodeset as an expression of the parameter nodeset_point, and before each later point it runs `alterparam nodeset_point=K` and `reset`, which builds the circuit again with that point's values and zeroes the iteration count. An operating point after an alter of the codes in the same circuit keeps the first point's nodesets: in a scratch run on SG13G2 at tt, started from code 4's nodesets, the solves at codes 16, 255 and 0 that followed fell back to gmin stepping and took 1,172, 1,049 and 1,168 iterations. The compliance bench runs its AC analysis first, so that the iterations of its operating point can be read apart from the sweep's, and fallbacks_sweep counts the points of the sweep that fell back. The sweep runs down from 1.65 V in 10 mV steps and meets the edge of MC's triode region from the saturated side. Swept up from 0.4 V to the supply in 50 mV steps, as the bench was first written, its points at 0.45 and 0.5 V fell back to gmin stepping on the SG13G2 schematic at tt from nodesets and from scratch alike, and with finer steps from 0.4 V they did not, so the fallbacks came from the size of the step there. Swept down in 50 mV steps, the step to 0.5 V still fell back at ss_hot_low and the one to 0.4 V at tt. In 10 mV steps no point fell back on either kit at any corner, in less time than in 50 mV steps with the fallback, and deviation_pct moved by at most 4e-6 LSB against the sweep up in 50 mV steps (SG13G2 at ff_cold_high). The sweep ends at 0.45 V, one step below the row's 0.5 V.

`make solutions` (`python -m risprim.measure.points solve`) solves the four points of the table from scratch on the built schematic at each kit and corner, with the corner's model section, temperature and supply and the sign-off start-up lines, and writes `benches/idac/solutions/KIT_CORNER.toml`, which says that it is generated. The test `test_stored_solutions_are_fresh` solves every stored point of the built schematic again from its own nodesets and fails when a node lies more than 10 mV from the file, so a change of the circuit that leaves the files stale fails CI until `make solutions` runs again. In runs of `python -m risprim.measure.points fresh` on the build of this tree the largest distance at any kit and corner was 0.001 mV, and each point took 21 to 29 Newton iterations on sky130 and 28 to 38 on SG13G2, without a fallback. A stored file of another kit or corner, a value that is no number, a missing point and a node that the netlist lacks fail the bench with a message that names them. A fallback does not fail a bench, because a fault moves the analog nodes far from every stored point and must be judged on its figure. A test starts the units bench on SG13G2 from nodesets mirrored about half the supply, and it gives the same output current within 1e-4 LSB after more iterations.

`make nodesets` runs each bench at tt from its nodesets and from scratch and holds every figure of one against the other: currents (unit currents, isink, overhead and deviation) within 1e-4 LSB, the phase margin, loop gain and bias jumps within 0.01 deg, dB or mV, settling within 1 ns, and rout and the unity-gain frequency within 1e-3 of their value. Its runs on the schematic of this tree, on the 8-core machine beside other simulations, gave the figures below, with the CPU seconds of each bench's ngspice runs and the Newton iterations of its first point.

| bench | kit | largest difference, share of its limit | CPU s from nodesets | CPU s from scratch | first point, Newton iterations from nodesets | from scratch |
|---|---|---|---|---|---|---|
| units | sky130 | 0.00 | 9.0 | 9.6 | 22 | 433 |
| supply | sky130 | 0.00 | 12.7 | 14.9 | 27 | 435 |
| compliance | sky130 | 0.00 | 12.9 | 19.9 | 21 | 433 |
| loop | sky130 | 0.00 | 17.8 | 29.2 | 25 | 445 |
| step | sky130 | 0.00 | 21.6 | 21.1 | 25 | 420 |
| units | sg13g2 | 0.01 | 4.3 | 11.5 | 34 | 1,041 |
| supply | sg13g2 | 0.00 | 10.3 | 27.7 | 34 | 1,160 |
| compliance | sg13g2 | 0.00 | 9.8 | 32.3 | 33 | 1,032 |
| loop | sg13g2 | 0.00 | 24.4 | 74.8 | 34 | 1,046 |
| step | sg13g2 | 0.00 | 19.5 | 35.2 | 32 | 1,123 |

No solve or sweep point from nodesets fell back, while every solve from scratch fell back once, the first point of the compliance sweep among them, and on sky130 two more points of that sweep. On sky130 the schematic's model load of about 7 s takes most of each run, and a bench that moves its nodesets to a second point loads again, so the nodesets save little there. The same runs on SG13G2 at ss_hot_low, with the options of this tree, gave the same figures within 0.01 of their limits for every bench, with 26 to 28 Newton iterations at the first point against 781 to 1,051 and no fallback. In the sign-off runs of commit 8a97118 on the schematic, idac_sg13g2 took 12.7 CPU minutes against 21.0 in the CI run of d3a10e1 and idac_sky130 16.8 against 17.7 (section 6).
