# Skew variance by stage, before and after the offset servo

The split below comes from the sample waveforms of two `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 30` runs, one on the first cut (commit bd9ce1b) and one with the servo and the degenerated CML1 (commit b44fa4b), both on the schematic. `doc/skew_split.py RUN_FOLDER DUT` reads them. For each sample and buffer it takes the last sampling edge at the load and the matching falling crossing at the polyphase output (P), the follower output (E), the CML1 output (A) and the middle-pair output (B), subtracts the nominal run, and forms the spacing of every adjacent pair at every node.

| Node | First cut, sigma (deg) | With servo, sigma (deg) |
|---|---|---|
| Polyphase output | 0.12 to 0.13 | 0.13 to 0.14 |
| Follower output | 1.44 to 1.86 | 1.20 to 1.39 |
| CML1 output | 1.90 to 2.38 | 0.68 to 0.81 |
| Middle pair output | 2.00 to 2.46 | 0.46 to 0.51 |
| Load | 2.12 to 2.60 | 0.42 to 0.52 |

In the first cut the stage terms take 0.3% (polyphase), 46% (followers), 36% (CML1), 4% (middle pair) and 0.7% (CML2 with line and load) of the load's spacing variance, and 13% is their covariance. The static part, which moves the rising and falling edges apart, is all of it.

With the servo the stage terms are no longer separable, because the correction at the CML1 emitters is built from the offsets of every stage and cancels them (the follower and CML1 terms come out at 8 and 11 times the output variance, with a covariance of the opposite sign). The nulled point is the load, so the sigma keeps falling after CML1. What is left at the load is 85% delay-like and 15% static. The static part is the sense stage's offset and the CML2 load mismatch. The delay-like part is the charge of each device scaled by its area draw, which no offset correction reaches, and it matches the 0.40 deg that the plan budgets for it.
