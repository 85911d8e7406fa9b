# Buffer level stack

The first sizing with a middle pair between CML1 and CML2 put a 0.54 V rail drop and a 0.40 V swing on CML1, and at slow and 85 C the CML1 on device reached 0.26 V of forward collector-base bias. A pair driven by another pair has its base high level at the driver's rail, so its own rail drop plus swing may exceed the driver's rail drop by no more than about 0.2 V. CML1's drop plus swing is capped near 0.9 V by the follower's base-emitter drop at slow and 85 C, so the three swings together get about 1.3 V less the CML2 rail drop. The chain now spends it as a 0.48 V drop and 0.36 V swing on CML1, 0.25 V and 0.33 V on the middle pair, and 0.08 V and 0.28 V on CML2 (typical values). The worst forward bias at slow and 85 C is then 0.18 V, and the large CML1 drop only lowers the off-device Vce. Every HBT stays under 1.31 V of Vce at every corner.
