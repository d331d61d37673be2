# kunline

kunline sizes active distributed splitter amplifiers. One artificial gate line feeds two drain lines through cascode-cascode gain cells, so one wideband input becomes two matched, isolated and amplified outputs for receiver arrays, where a passive Wilkinson divider would be too large and isolate too poorly. The tool is proved on a 1–8 GHz splitter in IHP SG13G2 1.2 V CMOS, whose cells are drawn in xschem and KLayout Python here and signed off with `signoff`.

## Commands

On a fresh machine, each of these does all its own set-up (a virtual environment in `.venv`, installed from PyPI):

| Command | What it does |
|---|---|
| `make` | builds the proof design from the embedded sizing (`design/sizing.json`): the xschem netlists, the layouts in `build/gds`, and a short summary |
| `make test` | `make`, then pytest, then a rerun of the sizer that must reproduce `design/sizing.json`, then the whole sign-off run `signoff run signoff/splitter.toml` |
| `make netlists SIZING_FILE=FILE BUILD=DIR` | builds the netlists of another sizing into `DIR/netlist` and `DIR/bench`, with the views of its section count in `DIR/views` |
| `make views` | rewrites the views in `xschem/` that follow the section count (the core, the splitter level, and the core kick, gain and kick benches) from `design/sizing.json` |

`.ci/run` checks the machine's tools, runs both and prints the open items of `signoff/pending`.

The sizing is committed. `make sizing` reruns the sizer (`kunline size --target design/target.toml`, a fixed seed and trial count) and rewrites `design/sizing.json`. Run it when the target, the model or the gm/ID tables change.

After `make` (or `make venv`) the command is `.venv/bin/kunline`, and `.venv/bin/python -m kunline` does the same. `kunline size --target FILE -o FILE [--trials N] [--seed S] [--deck-folder DIR]` sizes for any target file of the same form, reports its progress on stderr every 50 trials, and writes the linear-equivalent deck beside the sizing (`sizing_tt.sp` for `sizing.json`) or into the deck folder. The target's `limits` path is read relative to the target file's folder. A copy in `study/copy/target.toml` therefore needs `limits = "../../signoff/splitter.limits.toml"`, and is sized with `.venv/bin/kunline size --target study/copy/target.toml -o study/copy/sizing.json`. The target gives the band with its noise and compression frequencies, and the range of section counts to search (`[search] sections = [2, 8]`). The sizer picks the count with the rest and prints it beside N_opt. The exit status is 0 when the sizing and its deck are written, 1 when no trial meets the target or a search bound that the target sets cannot be met (each is reported by name), 2 when the input is refused and 3 when either file cannot be written. Only status 0 leaves a file written. `kunline views --sizing FILE -o FOLDER` writes the views of the sizing's section count into the folder, and refuses (status 2) a section count under two.

`make pictures` exports the layout and schematic pictures of the design notes, and `make report` draws the mismatch histograms of the last sign-off run. `make p1db-sweep` runs the long compression sweep that the p1db bench's short form is compared with. `make datasheet` characterizes the splitter schematic with CACE at every corner, or runs the built testbenches in plain ngspice when CACE fails, and rewrites `doc/datasheet.rst` with its plots and `build/datasheet/splitter_tt.s3p`.

## Tools the project needs

These must be on the machine, and `.ci/run` stops with a message naming any that is missing: ngspice, xschem, KLayout, Magic, Netgen, GNU make, Python 3.11 or newer, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`.

`signoff` is the project's sign-off. It runs the kit's DRC deck, LVS, extraction and every testbench at every corner of the specification on what `make` built. The last line of its output decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `signoff/splitter.limits.toml` | the specification, a locked copy that is never edited |
| `signoff/splitter.toml` | the sign-off configuration: cells, testbenches and the project's own rows |
| `signoff/pending` | open items, one a line, each with its reason |
| `design/target.toml` | the sizer's target: band, supply, bench fixture, the margin held on each row, and the design constraints |
| `design/sizing.json` | written by the sizer: device sizes, spiral values, bench bias and the predicted figures at every corner |
| `examples/` | targets of other bands (0.6–5 GHz and 1.5–10 GHz, with their sizings and sign-off configurations on the schematic) and one target that cannot be met |
| `xschem/` | cell schematics, symbols and testbenches |
| `cace/` | the CACE datasheet of the splitter and its testbench templates |
| `layout/` | KLayout Python that draws each cell with the kit's PCells |
| `kunline/` | the Python package and the `kunline` command |
| `tests/` | pytest |
| `doc/` | design notes and the review table |
