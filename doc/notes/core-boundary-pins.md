# Pins on the core's boundary

The macro is placed from drawn cells, so every port of the core must reach the cell's edge on a metal that the level above can route to. HOLDB was labelled on the Metal2 line that joins the four hold switches, NB and the inputs were labelled inside the cell, and no boundary was drawn.

HOLDB could not simply climb from its line, because the tail gates' NB line runs on Metal3 exactly above it. The hold gates now join on Metal2 0.9 um higher, and the line runs left past the tail row's dummy to a stack up to Metal5, which leaves the cell at its left edge over the supply trunks. NB runs down on Metal4 to the bottom edge beside the left VSS trunk, and INP and INN go up on Metal4 from their bias resistors to the top edge.

| Edge | Layer | Pins |
|---|---|---|
| Top | Metal4 | INP, INN |
| Left | Metal5 | HOLDB |
| Bottom | Metal4 | VSS, VCC, NB, A0P to A3N, CA0 to CA3, CB0 to CB3, PB0 to PB3 |

Each pin is a pin shape (datatype 2) with its label (datatype 25) at the edge, and a prBoundary box (189/4) covers the cell, as in the kit's standard cells. `signoff run signoff/core.toml` of commit ffb463f matches LVS with these labels. The core measures 148.5 by 201.3 um.
