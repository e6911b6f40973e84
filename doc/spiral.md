# lo4band spiral cell

`lo4band_spiral` is the tank inductor of lo4band, a square met5 spiral with met4 strapped under its turns and a met4 underpass that brings the inner end out. `layout/spiral.tcl` draws it in Magic from the sizes that `decor size vco` writes, and it draws the same trace that DECOR's spiral model computes, so the model's figures and the drawing describe one spiral. This guide describes the drawing, its ports, how you run it, and how the model's L, R and plate C compare with a second method on the drawn cell.

## The drawing

The trace follows `::decor::spiral::trace` segment by segment. Its centre line starts at the outer end, at the origin of the cell, heads right and turns clockwise inwards. The script draws each segment as a box of the track's width that reaches half a width past both ends of its centre line, so that neighbouring segments meet in a full corner square. The outer end is the one exception. It stays flush with the start of the centre line, so the drawn trace is exactly as long as the model's.

For the current sizes the cell is this spiral.

| figure | value |
|---|---|
| turns | 5 |
| outer size | 200 um |
| track width and space | 12 um and 2 um |
| inner diameter | 64 um |
| trace centre line | 2626 um in 20 segments |
| underpass, landing middle to landing middle | 84 um |
| strap | met4 under every turn, cut at 5 crossings and under the marker |
| marker | 12 um by 12 um, 1355 um along the trace |
| cell | 200 um by 214 um, 42,800 um2 |

The cell holds no other metal inside the spiral's outline than the underpass.

### The underpass

The underpass runs straight on from the inner end, in the direction of the last segment, under every turn and out to one space past the outer edge. It is met4 as wide as the track. A landing square of one width sits on each of its ends, centred on the end of its centre line, with a via4 array that joins met4 to met5. At the inner end the landing lies under the last half width of the trace. At the outer end a met5 pad of one width covers the landing and carries the port n. The pad lies one space beyond the outer turn.

The underpass's length between the middles of its landings is one pitch per turn crossed plus one more, (turns + 1) (width + space), which is the length that the model takes for it.

### The strap and its cuts

With `spiral_strap 1` every turn carries met4 of the track's width under its met5, over the trace's whole footprint. Arrays of via4 cuts join the two layers along the whole strapped track, 11,151 cuts for the current spiral. The script draws each cut as its own via4 tile of 1.18 um, the 0.8 um cut with its 0.19 um border, at a 1.6 um pitch. Magic would cut a large via4 area by itself, but for some spiral sizes it placed the cuts of one area on two grids 0.8 um apart, where they touched, and its own DRC did not see it. Each segment's array fills the segment and the corner square at its end, and stays 0.21 um inside that area and inside the strap. Arrays of two segments therefore keep via4.2's space between them, and every cut keeps met5.3's enclosure.

The strap is cut in two kinds of place.

| cut | length along the track | why |
|---|---|---|
| where the underpass passes under a turn | the underpass's width plus the met4 space on each side, 12.8 um today | the underpass would otherwise join n to the turn above it |
| under the marker | the marker's length plus the met4 space on each side, 12.8 um today | the strap would otherwise join p's half of the trace to n's half under the marker and short the resistor |

The met4 space is 0.4 um, met4.5b's space beside metal wider than 3.005 um, and 0.3 um of met4.2 for narrower tracks. The script takes the crossing cuts from `::decor::spiral::strap_cuts` and the space from the model, so a cut moves when the model's rule moves. The strap under the last segment runs on into the underpass's inner landing, where the two are one piece of met4.

No via4 cut lies in the first 1 um of the trace, where p's label sits, or in the last 1 um of the pad, where n's label sits, because Magic attaches a label only to plain metal. The pad therefore holds 42 cuts and the inner landing 49.

### The marker

A met5 resistor marker (Magic type rm5) as wide as the track cuts the trace. Magic then extracts one sky130_fd_pr__res_generic_m5 between p and n, and netgen compares it with the marker resistor of the schematic instead of finding p and n shorted. Nothing else in the cell is rm5.

The marker's middle lies half of the path length from p to n, which is the trace's centre line and then the underpass, (2626 + 84) / 2 = 1355 um along the trace. That places it on the left side of the second turn, 123 um up from that side's lower corner. The voltage along the trace crosses zero at about half its length, so the midpoint is also where the marker belongs electrically (DECOR architecture, The spiral and its model).

The marker and its strap cut must lie on a straight part of a segment, clear of the corner squares and of the crossing cuts. The script fails when they do not. For the current spiral the straight run above the marker's middle ends 17 um away, so a marker of up to 33.2 um fits.

## Ports

| port | index | layer | where |
|---|---|---|---|
| p | 1 | met5 | the outer end of the trace, at the top left corner of the spiral, label 0.2 um to 0.7 um from the end |
| n | 2 | met5 | the pad over the underpass's outer landing, above the outer turn, label 0.2 um to 0.7 um from the pad's outer edge |

Both labels sit on metal in the top cell and are drawn with `draw::pin`.

## Running it

Run the script from the project's root after `make sizes`.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/spiral.tcl
```

It reads `spiral_turns`, `spiral_outer`, `spiral_width`, `spiral_space`, `spiral_strap`, `spiral_marker_w` and `spiral_marker_l` from `build/lo4band/sizes.tcl` in a safe interpreter and writes `lo4band_spiral.gds` and `lo4band_spiral.mag` into `build/lo4band/layout`. Set `SPIRAL_SIZES` to read another sizes file and `SPIRAL_OUT` to write to another folder. The script sources DECOR's `spiral.tcl` and takes the trace, the underpass, the crossings, the strap cuts, the underpass length and the met4 space from it.

It prints the geometry, then `spiral.tcl: wrote PATH` and `spiral.tcl: Magic DRC errors N` from Magic's drc(full) rules, with one line for each kind of error that Magic finds. Magic goes on after a Tcl error, so a caller should look for the `wrote` line.

The script fails with one line on stderr and exit 1, before it draws anything, in these cases.

| case | message |
|---|---|
| the sizes file is missing, garbled or runs a command | `cannot read sizes` |
| a key is missing | `has no spiral_KEY` |
| the marker is not as wide as the track | `must equal spiral_width` |
| the width is off a 10 nm grid, or another size off the 5 nm grid | `is not a multiple of` |
| the model refuses the geometry, such as turns that the outer size cannot hold | `the spiral model refuses the sizes` |
| the marker or its strap cut reaches a corner | `reaches into a corner` |
| the marker meets an underpass crossing | `meets an underpass crossing` |

The LVS schematic of the cell is the marker alone.

```
.subckt lo4band_spiral p n
RMARKER p n sky130_fd_pr__res_generic_m5 W=12 L=12 m=1
.ends
```

## Checks and results

Magic's drc(full) rules found 0 errors in the current cell when `layout/spiral.tcl` drew it. signoff's drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass on it in `signoff run signoff/lo4band.toml`, which reports an area of 42,800 um2 (lo4band_spiral.area_um2) and 499.8 fF of wiring capacitance (lo4band_spiral.wiring_fF). Magic extracts one res_generic_m5 of w = 12 and l = 12 between p and n.

`tclsh tests/all.tcl spiral_layout.test` draws the spiral from the current sizes and from variants, tests both second-method scripts on cases of known answer, and compares the drawn cell with the model. The figures below come from the commands named in each row, for the current sizes. The model's figures are for the spiral alone, with no leads, at 30 C.

| figure | model | second method | second-method value | difference | tolerance |
|---|---|---|---|---|---|
| L of the turns | 4.015 nH, modified Wheeler (1) | current-sheet expression (1) | 3.998 nH | -0.4 % | 10 % |
| L of the turns | 4.015 nH, modified Wheeler (1) | sum of the segments' partial inductances (1) | 3.894 nH | -3.0 % | 10 % |
| R at DC and 30 C, strapped | 4.408 ohm, `r_total_30c_ohm` (1) | squares counted from the drawn polygons (2) | 4.283 ohm | -2.8 % | 5 % |
| R at DC and 30 C, without the strap | 6.705 ohm (3) | squares counted from the drawn polygons (3) | 6.473 ohm | -3.5 % | 5 % |
| plate C to the substrate | 456.6 fF, `c_plate_ff` (1) | Magic's extraction of the spiral alone (4) | 412.0 fF | -9.8 % | 25 % |

1. `bin/decor spiral -turns 5 -outer 200 -width 12 -space 2 -strap 1 -sections 0 -temp 30`
2. `$PYTHON_EXE checks/spiral_squares.py build/lo4band/layout/lo4band_spiral.gds`
3. `tclsh tests/all.tcl spiral_layout.test`, test spiral-r-dc-no-strap, which draws the spiral with `spiral_strap 0` and compares it with `::decor::spiral::compute` for the same geometry
4. `make spiral-extracted`, which runs `signoff extract signoff/lo4band.toml lo4band_spiral`, then `tclsh checks/spiral_plate.tcl build/extracted/lo4band_spiral.spice`

No field solver is available, so both L figures of the second column come from DECOR's own closed forms and partial inductances, as decor spiral, What it computes, describes.

### R from the drawn squares

`checks/spiral_squares.py` reads the GDS with KLayout and counts squares in this way.

- The trace is the largest met5 polygon, with the marker's area merged into it, so the marker counts as met5.
- The script finds each corner square from the trace's inner vertex and the outer vertex one width away diagonally. A corner counts 0.56 squares. What is left are straight bars, each its length over its width.
- Where met4 lies under the trace and touches a via4 cut, the bar takes the parallel sheet of rm5 and rm4 over that length. Met4 that only crosses under the trace, the underpass, is not strap. Met4 without a via4 is left out, with a note.
- At the inner end the current changes layers through the via4 array that fills the landing, so half of the landing square counts on the trace and half on the underpass. The underpass therefore counts from the middle of one landing to the middle of the other, 7 squares of met4 today.
- Each landing adds the via4 resistance of one cut over the number of cuts whose middle lies in it, 49 at the inner landing and 42 under the pad today. The script takes 3.41 ohm a cut, the continuous model's sw_rcvia4, which DECOR's model takes too.
- The sheets are rm5 (28.5 mohm/sq) and rm4 (47 mohm/sq) of the kit's typical rescap file. The resistor models' reference temperature is 30 C, so these are the 30 C values.

| part | squares | R |
|---|---|---|
| trace, of which 204.1 squares strapped, 19 corners | 210.5 | 3.803 ohm |
| underpass | 7.0 | 0.329 ohm |
| two via4 landings | | 0.151 ohm |
| total | | 4.283 ohm |

The script fails with exit 2 and prints no figure on a missing, truncated or garbled GDS, on a kit it cannot read, and on a trace it cannot count as one track. That covers a trace with a hole, a branch, a change of width, met5 that is neither the trace nor the underpass's pad, a marker off the trace and an underpass that ends without a pad.

The model counts the trace along its centre line, which takes each corner as a whole square. The 0.56 rule takes 0.44 squares less at each of the 19 corners, 0.148 ohm at the strapped sheet of 17.7 mohm/sq, or 3.4 % of the model's R. The strap cut under the marker leaves 1.07 squares on met5 alone, which the model does not cut and which adds 0.011 ohm. The model also takes 49 cuts under the pad where the drawing has 42, which moves the drawn count up by 0.012 ohm. The model's R therefore runs about 3 % above the drawn count, on the safe side for the swing row.

### Plate C from the extraction

`checks/spiral_plate.tcl` reads the netlist that `signoff extract` writes and sums every capacitor from a node of the spiral to the substrate node, `untied_substrate`. It leaves out the capacitors between nodes, among them the coupling from p to n across the marker. It fails on a missing file, on any line that is neither a comment, a `.subckt` or `.ends` line, a resistor nor a four-field capacitor, on a capacitor that is not positive, on a subcircuit without the ports p and n, and on a netlist with no capacitance to the substrate.

| node | to the substrate |
|---|---|
| p | 221.5 fF |
| n | 189.5 fF |
| the marker's body | 1.1 fF |
| total | 412.0 fF |

The same extraction holds 85.4 fF from p to n, the coupling of the turns that lie side by side across the marker and of the underpass's crossings. The lo4band benches remove it with the plate before they insert the ladder (DECOR architecture, The spiral and its model).

The model's area term alone is 263.7 fF. That leaves 148 fF in Magic's figure for the edges, the underpass and the pad, against the model's 192.9 fF of fringe on the trace. Most of the difference is therefore in the edges. The model takes every edge's fringe whole. Magic's sky130A extraction style lowers the fringe of an edge that has other metal within its 8 um fringe-shield halo (`fringeshieldhalo`), and the turns lie 2 um apart.

### The test

`tests/spiral_layout.test` holds these checks.

| group | what it checks |
|---|---|
| drawing | the current sizes and the spiral without its strap draw with no Magic DRC error, the marker sits half the path from p to n, a 33.2 um marker fits and 33.21 um fails, a marker whose strap cut ends on the underpass's edge draws and one 10 nm further fails, and each failure in the table under Running it |
| square count | a bar of 10 squares, an L with one corner, a strapped bar, a bar with met4 but no via4, a bar cut by a marker, a bar with an underpass, and each failure above, on GDS that `tests/cases/spiral_layout/squares_cases.py` writes |
| plate reader | a netlist with a marker node, a p to n coupling and a continued line, and a missing file, a garbled value, a short line, an unknown element, a netlist without substrate capacitance, a negative capacitor and a missing port |
| second methods | R at DC within 5 % of `r_total_30c_ohm` with and without the strap, and plate C within 25 % of `c_plate_ff` |

The plate check reads `build/extracted/lo4band_spiral.spice`. It fails when that netlist is missing, when it is older than `build/lo4band/layout/lo4band_spiral.gds`, or when that GDS is older than `build/lo4band/sizes.tcl`, so run `signoff extract` on the cell after every new drawing.
