# revealspot-cells

A Rust library of layout generators for the SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, pnp_05v5 and res_high_po). Each generator reads one typed description and writes three views of the same cell: a SPICE subcircuit, a GDS layout (gds21) and a LEF abstract (lef21). The primitives are differential pairs, current mirrors, poly-resistor ladders, guard rings and tiled arrays, drawn as small as the rules allow.

The first block built with it is a 32-pixel centre-of-intensity column after DeWeerth and Mead (A Two-Dimensional Visual Tracking Array). The second is the paper's two-dimensional tile of 32 by 32 receptors that alternate between the axes, with an edge array of 32 followers for each axis (doc/tile.rst). Each pixel holds a vertical pnp photoreceptor whose emitter current is the tail of a five-transistor follower, with its plus input on a tap of a res_high_po ladder and its output joined to every other pixel's at OUT.

## Prerequisites

| Tool | Needed for |
|---|---|
| Rust (cargo) | the generator, `make` |
| OpenVAF | the Verilog-A pixel model, which the column's sign-off simulates |
| ngspice | the testbenches |
| Magic and netgen | DRC, extraction and LVS, through signoff |
| KLayout, with its Python module | DRC, the ring and window checks |
| OpenROAD | the LEF check |
| the SKY130 PDK (sky130A) under PDK_ROOT | the kit's rules, models and technology LEF |
| signoff | sign-off |

`make` needs only Rust. The checks and `make check` need the rest, with PDK_ROOT set.

## Use

    make          # builds every view of designs/column.toml, designs/library.toml and designs/tile.toml into build/gds, build/spice and build/lef
    make check    # cargo test, the ring, window, line-fit and LEF checks with their tests, and signoff run on signoff/library.toml, signoff/column.toml and signoff/tile.toml

`make check` is the project's test command, and `.ci/run` runs it on a clean clone.

Each SPICE file holds one subcircuit, and its first lines name the subcircuits it uses and their files, which a deck includes beside it. A subcircuit that the description has no table for (the follower inside an edge array) is written to a file of its own as well.

The supply pins of the LEF views are USE POWER and USE GROUND, so OpenROAD joins them to the design's supply nets only through `add_global_connection`. The LEF views are written through lef21 and then mended, because lef21 ends the MACRO statement with a semicolon that the LEF grammar does not allow and OpenROAD discards the whole file on it. `make lef-check` loads the kit's technology LEF and every LEF view into OpenROAD and fails on any error or warning of its LEF parser, and on any light window (the pnp's base well) that a view leaves open on li1 or metal 1 to metal 5. A pin that lies inside a window (the pnp's B and E, a receptor's B, the pixel's PH) is obstructed with it, so a router cannot reach it. The routing study (studies/lef_routing) routes nets across the column in OpenROAD and finds no wire over a window.

## Descriptions

A description is a TOML file with one table for each device cell. The tables `[[nfet]]`, `[[pfet]]`, `[[pnp]]` and `[[resistor]]` can each appear any number of times, lengths are in microns, and a cell is named from its parameters unless its table gives a `name`. This one describes an nfet of three fingers and a resistor of two segments in series:

    [[nfet]]
    w = 4.8
    l = 12.0
    fingers = 3

    [[resistor]]
    w = 1.41
    l = 2.25
    segments = 2

It is built with

    target/release/revealspot build DESCRIPTION --out build

which writes nfet_g5v0d10v5_w4p8_l12_f3 and res_high_po_w1p41_l2p25_s2 to build/gds, build/spice and build/lef and prints the name of each cell it wrote. A point outside the model bins or the rules is refused with the name of the rule, before anything is written. doc/library.rst gives every table's parameters and ports. The primitives, the followers, edge arrays and pixels take tables of their own. A `[[column]]` table names a pixel, and a `[[tile]]` table a receptor array and an edge array, of the same description by their cell names (designs/column.toml, designs/tile.toml). Blocks are named from their sizes as the library cells are, so two blocks of different sizes never share a name. The project's own pixel, column and tile keep the names pixel, column and tile through `name`, and a description that would write two cells of one name is refused.

## Sign-off

The project needs the installed sign-off tool `signoff`, which runs the kit's DRC in Magic and KLayout, LVS in netgen, extraction and the testbenches on the extracted netlists at every corner. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists each open item with its reason.

## Layout

| Folder | Holds |
|---|---|
| src | the crate: tech, geometry, drawing, contacts, ring, spacing, abstract, netlist, cell, devices, primitives, blocks |
| designs | descriptions of the blocks |
| checks | the guard-ring and light-window checks (KLayout) and the LEF load check (OpenROAD) |
| tb | testbenches |
| tests | Rust tests, the check and fit tests, their cases and the planted faults |
| signoff | the sign-off configuration, the locked specification and the pending list |
| lef | committed LEF views, generated by the crate |
| doc | the reference manual, the design review and the studies |
| studies | the project's own simulation studies |
