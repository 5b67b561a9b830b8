# rhowatt wire loads: estimate against extraction

## 1. The estimate

Until a block is drawn, its wiring is an estimate in benches/wires.sp, which benches/frame.sp includes (through application.sp) in
every channel bench. scripts/wireload.py writes the file from the cell netlists (build/spice) and the top
level (rhowatt.spice); `make` runs it. Each inner net of an undrawn cell gets one kit cparasitic capacitor
to vss, which follows the cap corner, of

    C = 2 fF + 3 fF per device terminal on the net (MOS drain, gate and source; each passive terminal)

and a net that joins two or more blocks or reaches a pin 20 fF more for its route. On such a net a drawn
cell's terminals count nothing, since its extraction holds the wire to each of them: the core's s3, which
GM_V's op copy reaches, carries 128 terminals inside the core and read 406 fF when they were counted
again, which slowed the s3 loop enough to move the overrange figure at fast_hot from 9.9 to 41.9% FS
(benches/overrange.sp, fast_hot, drawn core). A loop's port pair that
the top level joins on one cell is wired inside that cell, so it carries its terminals only, and nothing
at all on a drawn cell, whose extraction holds it. Each PMOS well that is not on vdd gets one kit
ddnwpsub diode to vss, because neither the MOS model nor the extraction carries a floating well's
junction to the substrate. An undrawn cell's well is sized from its devices with 1 um of well round the
diffusion. A drawn cell loses its wiring lines, since its extracted netlist carries them, and keeps its
wells' diodes, sized from the wells as drawn.

The first rule was 1 fF per terminal. The comparison below, made once the core was drawn, read three to
four times that on the core's loop nets, so the rule was raised to 3 fF per terminal for every block
that is not drawn yet.

## 2. The core, net by net

The table compares the estimate with the drawn core's extraction (`signoff extract signoff/rw_core.toml
rw_core`, build/extracted/rw_core.spice, each net's capacitance to every other net summed). The ports
i3 (d3), o4 (N) and o6 are nets between blocks: the extraction holds only the core's part of them, and
the estimate's figure is the whole net's, route included.

| net | extracted (fF) | first rule, 1 fF a terminal (fF) | rule as raised, 3 fF a terminal (fF) |
|---|---|---|---|
| g1 | 407 | 124 | 368 |
| g2 | 437 | 124 | 368 |
| g5 | 427 | 124 | 368 |
| s1 | 508 | 124 | 368 |
| s3 | 507 | 128 | 380 |
| c3 | 145 | 43 | 125 |
| c4 | 148 | 43 | 125 |
| c6 | 145 | 43 | 125 |
| i3 (d3), core part | 28.5 | 27 (whole net) | 37 (whole net) |
| o4 (N), core part | 12.6 | 29 (whole net) | 43 (whole net) |
| o6, core part | 12.7 | 26 (whole net) | 34 (whole net) |

About 2.7 fF of each loop unit's gate and 2.2 fF of its drain are poly ends, fringe and contacts that
the extraction of a single unit shows; the rest is the array's wiring. Between a fifth and a half of
each loop net's figure couples to another loop net rather than to the substrate (g1 to s1 167 fF, g2 to
s3 163 fF, g2 to g5 64 fF), which a capacitor to vss only approximates. The raised rule is still 10 to
30% light on the loop nets of a dense array; the blocks it now covers (GMs, I0 generator, TIA) are
small cells whose nets carry few terminals.

## 3. Floating wells

| well | estimate from the devices (um2) | drawn (um2, perimeter um) |
|---|---|---|
| s1 (M1, M4, M6) | 11628 | 4696, 277 |
| s3 (M3, M2, M5) | 11628 | 4696, 277 |
| each cascode's own well (MS1, MS2, MS5, MC3, MC4, MC6) | 287 | 207, 59 |

The estimate counted every unit as its own well; the drawn array shares one well per loop group, so the
drawn figures are used for the core.
