# The retargeter (Library specification, §3 and §4)

`retarget/emit.sh DESCRIPTION TEMPLATE OUTDIR` runs Magic with `retarget/emit.tcl`. A logic
cell goes through these steps, each in its own file; every rule value comes from
`retarget/rules.tcl` (named once, with the kit's rule name) and every template value from
`templates/templates.tcl`.

| step | file | what it does |
|---|---|---|
| read, check | `describe.tcl`, `check.tcl` | the description language; bad input stops emission with `irowretarget: FILE: ITEM: RULE` |
| fold | `fold.tcl` | one finger count per column (pfet and nfet alike, so that their poly lines up), the smallest that brings every device of the column under the template's widest finger; columns holding one matched group's devices share it; a device that cannot be split so stops emission naming the column, the device and the template |
| place | `place.tcl` | the grid: junctions (diffusion-contact columns) on even half gate pitches from `grid_x0`, gates on odd ones; each device drawn source or drain first so that neighbours share a junction (fewest diffusion breaks); a break keeps two pitches; skips (one pitch more between two columns) are tried in a fixed order where gate contacts need room |
| devices | `devices.tcl` | each device drawn by the kit's generator with the standard-cell values it accepts (licon 0.05 um from the gate inside `areaid.standardc`, 0.04 um of diffusion beyond an end contact where the other sides keep 0.06 um, no finger stretch), so that fingers sit on the gate pitch: a two-finger device takes the width of the kit's own two-finger cells |
| gate contacts | `layout.tcl` | one contact per poly group in the channel: on the template's gate row, or on a row just clear of the column's own nfet (licon.14) or pfet (licon.9 + psdm.5a); at a finger or at an edge junction with no other gate beside it; a column whose two devices have different gate nets has its poly split, the pfet's contact on the upper row and the nfet's on the lower; in a column of one gate net whose pfet and nfet gates differ in length (ir_dly4_1's second stage), each gate's poly runs only to the bar that joins them at the contact, so that the longer gate's poly stays poly.4 clear of the other device's diffusion beside the shorter gate; plans are tried in a fixed order |
| wire | `route.tcl` | a negotiated-congestion router (below) |
| check | `geometry.tcl`, `layout.tcl` | notches between pieces of one net are filled where the fill keeps the spacing to every other net (across a corner, where the square that spans the gap would come too near another net, one piece is stretched until it shares a side with the other); then the full spacing check (every layer, both nets and notches of one net, Euclidean across corners as the kit's decks measure; two overlapping pieces of one net that leave each other on opposite sides in x and y, a jog, must be at least the layer's width across the joint, li.1 or m1.1, unless a third piece fills an inner corner) and the NPC check (the NPC Magic draws around a gate contact, licon.15, either meets the template's NPC band or keeps npc.2 from it) before anything is painted; a plan that fails them is dropped like one that does not route |
| matched groups | `readback.tcl` | type, L, W per finger, finger count and orientation read back from the device instances, once as drawn and once from the saved cell |

The router works on the cell's grid: li1 runs on the template's li1 tracks and on the gate
grid's lines (the contact columns and the gates); met1 runs across on the template's met1
y-tracks and up and down on its met1 x-tracks and on the gate grid's lines; an mcon joins
them where a met1 y-track meets li1. Every piece a route can take is listed once, with the
pairs of pieces that would break li.3, m1.2 or ct.2 if two nets took them and the pieces that
come too close to a shape already drawn (another net's contact column or gate contact, a rail,
the cell's edge half a spacing in). Nets are routed by the cheapest path and then again in
rounds in which a piece in conflict with another net costs more each round (PathFinder), for a
fixed number of rounds. A signal pin ends on a point of the template's pin grid with a 0.17 um
square of li1; where the template says `pin_access_room yes` (T272), the room a block's router
needs to land on the pin from met1 (an mcon and its met1 landing, kept the met1 spacing from
every other net) is held too. The net still in conflict, or with no path, is named when no plan
routes. The emission log names the placement that routed (`placement N (skips {...}), width W
sites`).

The bounds of the search are counts (`max_skip_plans`, `max_pad_plans`, `max_pad_enum` in
`layout.tcl`, `route_rounds` in `route.tcl`), never time. A wiring hint language (§3) is not
built yet; no cell has needed one.

Diffusion runs share their width: a junction between devices of different widths per finger
is drawn as a break, because the wider device's diffusion would end within poly.4 of the
narrower device's gate.
