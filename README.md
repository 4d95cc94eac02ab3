# TRIPS

TRIPS characterises the IHP SG13G2 I/O pad cells (kit library sg13g2_io) with ngspice and writes one Liberty file per named corner. It is built for the output-enable path, so the three_state_enable and three_state_disable arcs are meant to be measured, written and checked with the same care as the data path. Every number in a written library comes from an ngspice run that TRIPS made.

The data flows in one direction, and each stage reads what the stage before wrote under build/:

    kit files -> errata netlist -> merged netlist -> deck per (cell, arc family, corner)
      -> ngspice runs -> measurements -> tables and grid refinement
      -> Liberty per corner -> checks and sign-off

This release characterises all six cells at the nominal corner: sg13g2_IOPadOut16mA (drive arc c2p to pad), sg13g2_IOPadIn (receive arc pad to p2c), the three-state cells sg13g2_IOPadTriOut4mA and sg13g2_IOPadTriOut30mA (drive arc c2p to pad, three_state_enable and three_state_disable arcs c2p_en to pad) and the bidirectional cells sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA (the same three arcs and the receive arc pad to p2c). What is not built yet stands in signoff/pending, each row with its reason. The documents under doc/ describe the method ("Measurement method"), the change to the antenna diode cards ("Antenna diode model errata") and the findings of the reviews with the tests that cover them ("Design review findings").

## Commands

| command | does |
|---|---|
| `make run` | creates .venv, installs TRIPS, compares the merged netlist with the errata netlist at every corner, characterises the nominal corner, runs the sign-off and copies the library to liberty/ only if the sign-off fails nothing outside signoff/pending |
| `make test` | creates .venv with the test extras, runs pytest across the cores (pytest-xdist) and prints its 15 slowest tests, characterises the CI sample twice (the second run must come from the cache), runs `signoff run signoff/trips.toml` and prints signoff/pending, with the time of each stage |
| `make bench` | with the cache off, at nominal, compares the option set before the step study with the chosen set, split decks with one deck per family, and a looped deck with single runs (not part of `make test`) |
| `make step-study` | runs the candidate option sets of every arc family at the four corners and the middle of each kit grid at nominal, burn-in and cold-start against the reference set, prints CPU seconds and worst differences, and names the cheapest set within 0.5 ps or 0.1 % per family (not part of `make test`) |
| `trips characterise --corner NAME --cells ... --cores N` | one corner, chosen cells, at most N ngspice runs at once; the summary line gives the core use and the points that gave a number on their first try |
| `trips liberty --corner NAME` | writes the library of a corner again from build/trips |
| `trips capacitance --corner NAME --cell CELL --pin PIN` | measures one pin's capacitance in each of its side states |
| `python -m trips.checks.merged` | compares the merged netlist with the errata netlist at one point of each arc family of each cell, at every corner, at a fixed 2 ps step |
| `python -m trips.checks.library_diff --old OLD --new NEW --corner NAME [--reference]` | the difference of a rebuilt library from the one it replaces, at every kit grid point; with `--reference`, every point past 0.5 ps or 0.1 % is run at the reference set to show which library is closer |
| `python -m trips.charge_tail --corner NAME [--corners-file FILE] --cell CELL --build FOLDER` | the share of each core input's edge charge that the tail beyond the capacitance window carries, measured to the operating point with holds of 5 ms and 0.5 ms (not part of `make test`) |

An unknown corner, cell or pin, a PDK_ROOT that is not set or holds no ihp-sg13g2 kit, a kit that lacks a file the command reads (netlist, Liberty, LEF, model libraries, .spiceinit or its OSDI files), and a corners.toml that does not read stop `trips` with one line on stderr that names the problem and what to do, and exit status 2.

The index_2 of every drive and enable table is the net's total capacitance as OpenSTA computes it, the pad pin's own capacitance included, so a user sets the load outside the pad with set_load as usual. The sign-off's arcs check places index_2 outside the cell, and its items of these tables that miss for that reason stand in signoff/pending as 'tool:' rows ("Measurement method", Liberty writer and Checks).

A capacitance run whose two edges give charges of opposite sign means that a driver is on, and it stops `trips characterise` with one line and status 2, leaving no results or library of that corner. Any other refused capacitance run leaves its cell out of the corner's library, with one line on stderr and a line in `build/trips/CORNER/misses.txt`, which must then stand in signoff/pending.

CI runs `.ci/run`, which installs what the machine lacks and calls `make test`.

## Tools and packages

The machine must provide ngspice 45, OpenSTA (`sta`), Yosys and the ihp-sg13g2 kit in `$PDK_ROOT` (its sg13g2_io and sg13g2_stdcell libraries). The Python package writes decks and Liberty with jinja2, reads Liberty with liberty-parser, holds tables and error lists and takes medians with numpy, and looks tables up with scipy. The tests run under pytest, spread over the cores by pytest-xdist.

TRIPS characterises a copy of the errata netlist in which each group of equal finger instances is one instance with m, while the sign-off simulates the errata netlist with its fingers. "Antenna diode model errata" (section Merged fingers) gives the rule and the comparison of the two.

The project also needs the sign-off command `signoff`, which judges the written libraries against fresh ngspice runs, OpenSTA and Yosys, and runs the project's own checks from signoff/trips.toml. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Layout

| path | holds |
|---|---|
| trips/ | the package: kit reader, corners, errata netlist, decks, ngspice runner, tables and refinement, capacitance, Liberty writer, checks |
| sta/ | the Verilog netlist, Tcl and deck template of the timed-path check, the Tcl of the net-load check and of the read-back path test |
| synth/ | the Yosys script that maps a small design onto the pads with iopadmap |
| trips/templates/ | deck templates and the Liberty template |
| corners.toml | the named corners |
| signoff/ | the sign-off configuration and the pending list |
| liberty/ | the committed libraries, generated by `trips characterise` |
| doc/ | method, model errata, design review |
| tests/ | pytest files, cases/ (inputs written for the tests), faults/ (planted bugs) |
