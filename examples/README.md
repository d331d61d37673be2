# Example targets

Each folder holds a sizer target of another band and its limits table. The tables copy the corners, rows and limits of the specification with their own band in the row texts, and they are not the locked specification. Design note Sizer (Other bands) describes the choices and the results.

| Folder | Band | Spot frequencies | Result |
|---|---|---|---|
| `band_0p6_5` | 0.6 to 5 GHz | 3 GHz | `sizing.json`, 3 sections, 21.93 mA at the worst corner |
| `band_1p5_10` | 1.5 to 10 GHz | 6 GHz | `sizing.json`, 3 sections, 33.27 mA at the worst corner |
| `infeasible_1_30` | 1 to 30 GHz, S21 of 10 dB in 20 mA | 15 GHz | no sizing, exit status 1 |

The two sizings were written from the top of the repository with

```
.venv/bin/kunline size --target examples/band_0p6_5/target.toml -o examples/band_0p6_5/sizing.json \
    --deck-folder build/examples/band_0p6_5 --trials 1000 --seed 1
.venv/bin/kunline size --target examples/band_1p5_10/target.toml -o examples/band_1p5_10/sizing.json \
    --deck-folder build/examples/band_1p5_10 --trials 1000 --seed 1
```

and the same command for `infeasible_1_30` ends with status 1 and writes nothing. The linear-equivalent decks go to `build/examples` and are not committed. The sizings are not rerun in CI, so a change of the model or the search leaves them as they were until they are written again with these commands.

Each feasible band has a sign-off configuration of its own, which includes its own limits table and judges its schematic at every corner:

```
make netlists SIZING_FILE=examples/band_0p6_5/sizing.json BUILD=build/examples/band_0p6_5
signoff run examples/band_0p6_5/signoff.toml
```

and the same for `band_1p5_10`. No cell of these configurations is laid out, so each run ends SIGNOFF FAIL with every binding row "met on the schematic". The results of the run on commit a996ed6 are in design note Sizer (Sign-off of the other bands). These runs are not part of CI.
