# hinge-cells

hinge-cells is a Python library of matched analog layout primitives, drawn with klayout.db from the design rules of each kit, so that one circuit description gives both the SPICE netlist and the layout on SKY130 and on IHP SG13G2. It is proved on one channel of a detector read-out, a two-phase peak detector and a 10 MHz relaxation oscillator. Each block is signed off after parasitic extraction.

The netlist and the layout are written by two separate writers from the same `Circuit` description (`hinge_cells.netlist` and `hinge_cells.layout`), and LVS compares the two. Neither is ever edited by hand, and neither is committed.

## Set-up

| command | what it does |
|---|---|
| `make` | builds every netlist and layout from source into `build/<kit>/spice/` and `build/<kit>/gds/` |
| `make check` | runs pytest, then the layout check, then `signoff run` on every configuration in `signoff/` (two at a time), then holds the pair's Monte Carlo sigma against the kit's matching coefficients and the peak detector's held peaks against the ideal bench (`make crosscheck`), then prints `signoff/pending` |
| `make layoutcheck` | checks the centroids, dummies and guard rings of every built cell that has a match file, on every kit (`doc/layoutcheck.rst`) |

The first `make` on a fresh clone creates the virtual environment `.venv` in the clone with `python3 -m venv` (Python 3.11 or newer) and installs into it, from PyPI, the pinned packages of `pyproject.toml`: klayout, numpy and pytest, with the project itself in editable mode. It does so again whenever `pyproject.toml` is newer than the stamp `.venv/installed`, and every target runs that interpreter. On a fresh clone with an empty HOME on 2 of this machine's cores the first `make` took 32 s and `make check` 4841 s, most of it the peak detector's Monte Carlo, `peak` runs and faults (runs/2026-12-21-fresh-clone, at 91edbf2). CI ran c7bbe38, whose benches differ only in the `peak` bench's xmu, with `make check` in 2562 s.

`.ci/run` installs `make` and `patch` from Debian when they are missing, stops if one of the tools below is missing, and then runs exactly `make` and `make check`.

The project needs these tools on the machine: `signoff`, Magic, Netgen, ngspice and KLayout, with the kits under `$PDK_ROOT`. `signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists over the corners and holds each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of `signoff/pending`, which lists every figure not yet met and every part not yet built.

## Cells

The library draws these devices on both kits with its own code from each kit's rule table. The SKY130 KLayout PCells do not load, and SG13G2 is drawn the same way so that units can share diffusion. No kit PCell is used, including SG13G2's `cmim`, since the drawn `cap_cmim` units pass the kit's maximal DRC deck and LVS.

| device | SKY130 model | SG13G2 model | drawer | pins |
|---|---|---|---|---|
| unit MOS | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | `sg13_lv_nmos`, `sg13_lv_pmos` | `hinge_cells.devices.mos` | d g s (body through the ring) |
| MIM unit | `sky130_fd_pr__cap_mim_m3_1` | `cap_cmim` | `hinge_cells.devices.mim` | top (met4 through via3 on SKY130, TopMetal1 through Vmim on SG13G2), bot (met3, Metal5) |
| guard ring | p+ tap in the substrate, n+ tap in an n-well | the same | `hinge_cells.primitives.guardring` | the body net |

A unit MOS has its fingers on one diffusion strip. The sources are strapped on metal 1 above the strip, the drains below it, and the gates are joined by a contacted poly bar below the drain strap. The finger width `w` is that of one finger, and the netlist gives the total width with the finger count (`nf` on SKY130, `ng` on SG13G2). SG13G2 sizes carry the unit `u`, SKY130 sizes are in um without one.

The matched primitives are built from these devices and described in `doc/primitives.rst`.

| primitive | drawer | ports |
|---|---|---|
| common-centroid pair | `hinge_cells.primitives.pair`, `hinge_cells.primitives.mosrow` | da db ga gb s b |
| ratioed mirror | `hinge_cells.primitives.mirror`, `hinge_cells.primitives.mosrow` | d0 d1..dn g s b |
| unit-capacitor array | `hinge_cells.primitives.caparray` | t0..tn bot |
| channel router | `hinge_cells.route.channel` | none |
| grid router over rows | `hinge_cells.route.maze`, placed by `hinge_cells.floorplan` | none |

The signed-off test cells are `nmos_ring` and `pmos_ring` (w 2 um, l 0.5 um, 2 fingers, each in its guard ring), `mim_unit` (10 um by 10 um), a set of size cells at the edges of the drawers' range, the pairs `pair_nmos` and `pair_pmos`, the 1:4 mirror `mirror_nmos_14` and the arrays `caps_11` and `caps_124` (`hinge_cells.blocks.testcells`). The same cells are built for both kits from one description each, and their configurations are `signoff/hinge_sky130.toml` and `signoff/hinge_sg13g2.toml`, with the benches in `benches/hinge/`. The smallest MIM size cell is 1.15 um square, just above SG13G2's least MIM side of 1.145 um. Every cell with a match group also gets a match file beside its GDS, which the layout check (`hinge_cells.layoutcheck`) reads for the intent while it takes the geometry from the GDS.

## Blocks

The peak detector (`hinge_cells.blocks.peakdet`, sized by `hinge_cells.design.peakdet`) is described in `doc/peakdet.rst`. `make` writes its SKY130 netlist `build/sky130/spice/peakdet.spice` and draws its layout `build/sky130/gds/peakdet.gds` with its match file from the same description: `hinge_cells.floorplan` places the rows in tiers, and the grid router `hinge_cells.route.maze` joins them on met2 and met3. `signoff/peakdet_sky130.toml` signs it off on Magic's capacitance extraction, with the benches in `benches/peakdet/` and the shaper pulses that `python -m hinge_cells.pulses` writes into `tests/cases/pulses/`. The block passes DRC, LVS and the layout check and meets every binding row after extraction but the droop and the mismatch row at full scale and for a 2.5 % pulse, so that configuration ends in SIGNOFF OPEN with those rows unmet in `signoff/pending` (`doc/peakdet.rst`). `python doc/picture.py GDS PNG --kit KIT` draws a layout's picture. `make` also writes the SG13G2 netlist `build/sg13g2/spice/peakdet.spice` from the same description with the sizes that `hinge_cells.design.peakdet` takes from the SG13G2 kit module; `signoff/peakdet_sg13g2.toml` holds it to every row on the schematic, and ends in SIGNOFF OPEN with the rows that wait for its layout in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `hinge_cells/kits` | layer maps, rule values named after each kit's rule manual, model names and netlist syntax |
| `hinge_cells/devices`, `hinge_cells/primitives` | the drawers |
| `hinge_cells/blocks`, `hinge_cells/design` | circuit descriptions and the hand sizing of the blocks |
| `hinge_cells/route` | the channel router and the grid router |
| `benches` | ngspice decks that signoff runs on the extracted netlists |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | pytest, with project-written inputs in `tests/cases`, outside files in `tests/fixtures` and deliberate-bug patches in `tests/faults` |
| `doc` | reference pages and the design review |
| `runs` | records of characterisation and study runs |

The locked limits files and pending list are refreshed with `make lock`, which is never run in CI.
