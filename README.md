# mismatch-primitives

A Magic Tcl library of matched layout primitives for IHP SG13G2: differential pairs, guard rings, cascode
mirrors, rppd arrays, cap_cmim arrays, switched-capacitor bits and an octagonal spiral. Each primitive is a proc in
the Tcl package `primitives` that places the kit's own device generators, straps them on metal and labels its pins,
so a mirror, pair or capacitor array no longer has to be redrawn by hand for every RF block. The library is proved
by a multi-band 1.85 to 2.8 GHz LNA and a capless 1.5 to 1.2 V LDO built from it. The LNA is designed and judged
on the schematic so far, and its core without the spirals is drawn and passes DRC, LVS and extraction
(doc/lna.rst). The LDO is still to come.

## Use

On a fresh machine, from the repository root:

    make signoff    # builds every layout and signs it off
    make test       # builds the layouts and passes the tests

`make signoff` needs the machine's sign-off command `signoff`, which this project uses and does not ship. Only the
last line of its output, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which `make signoff` prints after the run.

Other targets are `make layout` (GDS in build/gds and Magic views in build/mag, from every `cells/*_test.tcl` and
every layout script in `lna/`), `make extract` (the netlist of each cell that holds a spiral, in build/extract, on
which that cell is signed off) and `make sim BENCH=pair`, which runs one bench on the schematic in its own folder
under build/sim.

The tools are those of the machine: Magic, ngspice, KLayout and netgen, tclsh 8.6 with tcllib, and the IHP SG13G2 kit
under `$PDK_ROOT` (default /opt/pdk). `make layout` adds the EXTBlock layer over every rppd body and the inductor
markers over every spiral with the KLayout Python steps in `flow/`, run by `$PYTHON_EXE` (default python3), which must
have the klayout module. `.ci/run` installs the Debian packages it needs and runs `make layout extract`, `make test`
and `make signoff`.

## Layout

| folder | contents |
|---|---|
| `lib/` | the package `primitives` |
| `cells/` | a test cell for each primitive: layout script `NAME.tcl` and schematic `NAME.spice`, benches in `cells/benches/` |
| `flow/` | the steps that `cells/`, `lna/` and the LDO share: the Magic driver, the GDS steps, the spiral extraction and the picture step |
| `lna/` | the LNA: schematic `lna.spice`, the core's layout script `lna_core.tcl` and its parts `lna_parts.tcl`, benches in `lna/benches/`, the band plan in `lna/analysis/` |
| `models/` | the inductor2 model for simulation, written by `analysis/spiral.tcl` |
| `analysis/` | hand analyses in tclsh |
| `checks/` | the ring check, the simulation driver and the helpers that the tclsh scripts share |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, cases, fixtures and planted faults |
| `doc/` | reference manual |

In a Magic session with the kit's magicrc:

    lappend auto_path /path/to/mismatch-primitives/lib
    package require primitives
    primitives::pair_centroid xpair -w 16 -l 1 -fingers 8 -nets {DA DB GA GB S VSS}

The procs and their parameters are described in doc/primitives.rst.
