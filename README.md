# risprim

risprim is a Python library of analog layout primitives for the SKY130 (sky130A) and IHP SG13G2 process kits. Every primitive is a klayout.db generator that draws its own 5 V devices and emits a matching SPICE netlist through Hdl21. The library is proved by the 8-bit stimulus current DAC of a biphasic neural stimulator, built from the same generator code on both kits.

## 1 Use

Two commands build and check everything on a fresh machine.

| command | effect |
|---|---|
| `make` | creates `.venv` (Hdl21 with sky130-hdl21 and ihp-hdl21, klayout, numpy, pytest) and writes every layout and netlist of both kits into `build/` |
| `make test` | runs pytest and then `signoff run` on every configuration in `signoff/`, and fails when any of them fails |

`.ci/run` installs the tools that are missing, runs `make test` and prints `signoff/pending`.
