# Core layout, first DRC pass

The first GDS of the drawn core failed six rules of the kit's deck. Neighbouring tail devices each carried their own ThickGateOx box, with gaps under the 0.86 um minimum (TGO.e), so each row of hv devices now gets one box. The NWell of the four hold switches came within 0.82 um of the follower units' TRANS layer (npnG2.d.NWell, 1.21 um) and 0.12 um of their substrate ring (NW.f), so the follower tail row moved 1 um down and the well lost 0.2 um at its top. The substrate-ring ties of neighbouring first pairs overlapped with contacts on different pitches (Cnt.b), so one row of ties now runs across the whole pair array. Channel taps placed 0.6 um apart left only 0.2 um between their 0.4 um via pads (M3.b, M4.b), so taps keep 0.65 um apart.
