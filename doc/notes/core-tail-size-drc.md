# Tail size and the drawn straps

`mos()` drew its gate strap, drain straps and ThickGateOx box at fixed heights for 5 um fingers, and the rows, trunks and steering devices were placed at typed-in positions. A copy of `layout/core.py` of commit 16b9fb8 with each first pair's split tail made 24 um wide (3 fingers of 8 um) gave 1040 DRC errors in eight rules of the kit's deck (Cnt.j 288, Cnt.f 200, Gat.a3 144, Cnt.d 144, Cnt.g1 96, Cnt.g2 96, Gat.f 48, TGO.e 24), because the straps crossed the fingers.

`mos()` now takes the finger height from the PCell's active area and draws the straps and the ThickGateOx box from it. The tail rows, the steering row and the follower tail row are placed from their devices' heights, the first-pair tails and the steering devices are centred in the buffer column from their widths, and the trunks mirror about the column centre. The same 24 um copy of commit ffb463f draws 6 um taller and passes DRC with no error.

Both counts come from a scratch configuration, a copy of `signoff/core.toml` without its fault whose layout is the scratch GDS, run with `signoff run CONFIG --only drc`. The size change was not committed, because the schematic keeps 15 um.
