# HBT temperature limiting message

Every testbench run of the whole macro prints "The temperature limiting function received NaN" once. ngspice prints it from the temperature-step limiter that the VBIC model of npn13G2 applies to its self-heating node, when that node's value from the last Newton iteration is not a number. The limiter then sets the step to zero and marks the iteration as not converged, and it prints only the first such event of a process, without naming the device.

The event belongs to the search for the first operating point. In every run log it appears before ngspice starts dynamic gmin stepping, in the operating point that the jitter testbench solves before its first noise analysis, the initial point of the `quad` and `wake` transients and the point under the `ppf_ac` sweep, at tt, slow, slow_cold, fast and at tt with 85 C. The direct Newton iteration from the zero start fails for this macro even with self-heating off (`selft=0` on every HBT), so the message is a symptom of that failed attempt and not its cause. The small-signal sweeps of AC and noise analyses use the values of the operating point and run no Newton iteration, so they cannot raise it.

No single device causes it. With self-heating left on in one group of HBTs and off in all others, one follower unit, one middle-pair unit, one CML2 unit or one track-and-hold unit is enough to print it, while the eight CML1 units of a buffer alone do not.

No figure depends on it. At each of the four corners the operating point found with the default options matches the one found with `noopiter`, which skips the direct attempt, within 0.85 µV on every electrical node and 0.12 mK on every thermal node. At tt, `noopiter` removes the message from the whole run, so the 53 ns `wake` transient, which stops every HBT current while PD is high, never produces it. The `quad` and `wake` figures at tt with `noopiter` match the default runs in every printed digit except the seventh of the CML1 mean offset. At slow, slow_cold and fast the event also occurs inside gmin stepping, so `noopiter` is not a fix and the decks keep the default options. Because a NaN seen by the limiter always forces another iteration, no accepted operating point or timepoint can carry it.

Runs: the operating point of the `jitter` testbench at each corner with and without `noopiter`, at tt also with `itl1` from 1 to 50 and with self-heating per group of HBTs, and the `quad` (2 GHz) and `wake` testbenches at tt with `noopiter`. Each ran through ngspice on a copy of the deck that `signoff sim` writes.
