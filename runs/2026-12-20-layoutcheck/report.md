# Layout check of the matched test cells

Run at 2a3355e on both kits after `make all`:

    make layoutcheck
    signoff run signoff/hinge_sky130.toml
    signoff run signoff/hinge_sg13g2.toml

`make layoutcheck` passed on all ten cells. The two signoff runs were made on the working tree just before 2a3355e, whose only later change to the check is that taps meeting at a single corner point are no longer merged; both ended in SIGNOFF PASS. `.ci/run` on a clean clone of 9fe953d ran both configurations again, and every fault item passed on both.

## Groups

| kit | cell | members (gates or plates) | dummies | ring | centroid of every member (um) |
|---|---|---|---|---|---|
| SKY130 | pair_nmos | ga 8, gb 8 | 2 | ptap b closed | (7.9150, 3.9150) |
| SKY130 | pair_pmos | ga 8, gb 8 | 2 | ntap b closed | (8.0250, 3.9150) |
| SKY130 | mirror_nmos_14 | d0 2, d1 8 | 2 | ptap b closed | (8.5750, 2.5500) |
| SKY130 | caps_11 | t0 2, t1 2 | 12 | none | (27.9700, 25.8750) |
| SKY130 | caps_124 | t0 1, t1 2, t2 4 | 18 | none | (39.0200, 31.8750) |
| SG13G2 | pair_nmos | ga 8, gb 8 | 2 | ptap b closed | (9.1650, 3.9350) |
| SG13G2 | pair_pmos | ga 8, gb 8 | 2 | ntap b closed | (9.4000, 3.9350) |
| SG13G2 | mirror_nmos_14 | d0 2, d1 8 | 2 | ptap b closed | (9.5250, 2.9450) |
| SG13G2 | caps_11 | t0 2, t1 2 | 12 | none | (41.6000, 33.5200) |
| SG13G2 | caps_124 | t0 1, t1 2, t2 4 | 18 | none | (56.3500, 41.1500) |

Every member of a group has the same centroid to the printed 0.1 nm.

## Faults

Each fault is planted by signoff in a copy of the project, rebuilt with `make all KITS=<kit>`, and judged by `make layoutcheck KITS=<kit>`.

| fault | hinge_sky130 | hinge_sg13g2 |
|---|---|---|
| pair_off_centroid | caught: exit 2, prints "more than the 5 nm grid"; ga and gb 0.78 um apart in x in both pairs | caught: the same text; ga and gb 0.88 um apart in x |
| ring_gap | caught: exit 2, prints "is not closed" for pair_nmos, pair_pmos and mirror_nmos_14 | caught: the same |

Each gap is half a unit pitch, one finger pitch of 0.78 um on SKY130 and 0.88 um on SG13G2 (a unit has two fingers), as ABBABABA puts side A's mean position half a unit right of side B's. They were read from `make layoutcheck KITS=<kit>` on a copy with the patch applied. Exit status 2 is make's own for a recipe that failed.

## Tests

`tests/test_layoutcheck.py`: 219 cases, all passing in 24 s on one core. The mirror's centroids computed from the generator's instance placements and finger positions agree with the check's to within the 5 nm grid on both kits (`test_mirror_centroids_by_hand`).
